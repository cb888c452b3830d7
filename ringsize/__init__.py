"""Sizing tool of the modest-ring blocks: gm/ID tables measured with ngspice, and their lookup."""
