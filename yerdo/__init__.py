#-------------------------------------------------------------------------------
# __init__.py  YERDO measurement code for the benches
#-------------------------------------------------------------------------------
"""Bit errors, eye height and supply tone from ngspice wrdata files.

Run as ``python3 -m yerdo {pwl,prbs,supply} ...`` from the repository root.
"""
