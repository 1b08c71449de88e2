"""Design values that the tester procedure and the benches share.

C_F and C_U are the bank's fixed and unit capacitance at the Z node, parasitics included,
and K_DESIGN is f_osc / f0 at the nominal code. They are set from the tt bench runs named
in doc/design_values.md.
"""

F_TARGET_HZ = 1.00e6
GATE_S = 1.000e-3
# transistor benches scale the mean period over these crossings to the gate
GATE_AFTER_S = 60e-6
GATE_CROSSINGS = 20
C_F = 7.237e-12
C_U = 0.2352e-12
K_DESIGN = 0.9499
CODE_START = 11
CODE_MAX = 31
VCM = 0.70

# The tester passes a part whose recount lands within this band of 1.00 MHz. The trimmed_f0 row
# allows 5% over supply and temperature, and its drift terms (temperature 1.6%, K 0.5%, CDBA
# 0.5%, supply 0.3%) take 2.9% of that, so a part trimmed at 27 C may sit at most about 2% off.
# A part that an end code leaves 2.9% off would reach about 5.9% at 105 C and 1.08 V.
TESTER_BAND_PCT = 2.0

# the specification's yield counts parts within 3% at 27 C
YIELD_PCT = 3.0
