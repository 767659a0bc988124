#-------------------------------------------------------------------------------
# __init__.py  YERDO measurement code for the benches
#-------------------------------------------------------------------------------
"""Bit errors, eye height and supply tone from ngspice wrdata files, and
Q, bathtub and sensitivity from the model's phase records.

Run as ``python3 -m yerdo {pwl,prbs,supply,ber} ...`` from the repository
root.
"""
