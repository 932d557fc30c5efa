# Cross-section of the compute line, shared by the array and the DAC, which abut and continue
# one another: the unit pitch, CL and REF over the units, the edge shields and the vss spines
# Lengths in nm

# One unit pitch: the 3.6 um unit, 0.6 um of Metal5 around it (MIM.c) and the 0.24 um wide-metal space
# between plates. The plates of CL and REF keep the same space about the axis x = 0.
UNIT = 3600
PLATE_MARGIN = 600
PLATE_SPACE = 240
HEIGHT = UNIT + 2 * PLATE_MARGIN + PLATE_SPACE
UNIT_X = PLATE_SPACE // 2 + PLATE_MARGIN
UNIT_Y = PLATE_SPACE // 2 + PLATE_MARGIN

# CL and REF follow the TopMetal1 that the PCell draws over each unit, 540 nm inside it, and the
# PCell's own Vmim joins each unit's top plate to it.
LINE_INNER = UNIT_X + 540
LINE_OUTER = UNIT_X + UNIT - 540
# Shields one TopMetal1 space (TM1.b) outside the lines, at the least TopMetal1 width (TM1.a),
# dropped onto a Metal4 vss spine under each through a TopVia1 stack
TOPMETAL_SPACE = 1640
SHIELD_INNER = LINE_OUTER + TOPMETAL_SPACE
SHIELD_OUTER = SHIELD_INNER + 1640
SPINE = (SHIELD_INNER + SHIELD_OUTER) // 2
TOPVIA = 210
TOPVIA_RISE = 525
