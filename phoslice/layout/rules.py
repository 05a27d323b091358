"""Rule values of IHP SG13G2 that the generators use, in um.

Values from the kit's layout rules (SG13G2 layout rules, sections 5.16 to 5.25 and 6.11),
as read in the kit's KLayout rule table. Each name is the kit's rule name.
"""

# Metal1 and the thin metals Metal2..Metal5 (Mn)
M1_A, M1_B = 0.16, 0.18          # width, space
MN_A, MN_B = 0.20, 0.21          # width, space of Metal2..Metal5
V1_A, V1_B = 0.19, 0.22          # Via1 size, space
VN_A, VN_B = 0.19, 0.22          # Via2..Via4 size, space
VN_C1 = 0.05                     # Metal enclosure of Via, on two opposite sides
VN_C = 0.005                     # Metal enclosure of Via, other sides
TV1_A, TV1_B, TV1_C = 0.42, 0.42, 0.10   # TopVia1 size, space, Metal5 enclosure
TV1_D = 0.42                     # TopMetal1 enclosure of TopVia1
TM1_A, TM1_B = 1.64, 1.64        # TopMetal1 width, space
TV2_A, TV2_B = 0.90, 1.06        # TopVia2 size, space
TV2_C, TV2_D = 0.50, 0.50        # TopMetal1 and TopMetal2 enclosure of TopVia2
TM2_A, TM2_B = 2.00, 2.00        # TopMetal2 width, space

# MIM (6.11)
MIM_A = 1.14                     # width
MIM_B = 0.60                     # space
MIM_C = 0.60                     # Metal5 enclosure of MIM
MIM_D = 0.36                     # MIM enclosure of TopVia1 (Vmim)

# Area and perimeter capacitance of cmim at tt, for the hand value of a unit (fF/um2, fF/um)
CMIM_AREA_FF_UM2 = 1.5
CMIM_PERIM_FF_UM = 0.04
