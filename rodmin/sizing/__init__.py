"""Sizing study of the LTA cell and its tree: design equations in sympy, evaluated with numpy on ngspice figures."""
