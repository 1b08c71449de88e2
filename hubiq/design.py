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
PASS_PCT = 3.0
VCM = 0.70
