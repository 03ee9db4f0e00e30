# No cells.
