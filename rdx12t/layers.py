# GDS layer and datatype of the kit's layers, from sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
BOUNDARY = (189, 0)

# LEF layer names of the routing layers
LEF_NAMES = {METAL1: "Metal1", METAL2: "Metal2"}
PIN_LAYERS = {METAL1: METAL1_PIN, METAL2: METAL2_PIN}
