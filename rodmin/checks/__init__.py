"""The project's own layout checks, run on every drawn cell by make test."""
