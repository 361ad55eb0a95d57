"""Layout primitives, cells and array compiler for the rodmin nearest-match ternary CAM on IHP SG13G2."""
