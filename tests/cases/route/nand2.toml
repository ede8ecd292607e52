# A NAND2-like symbolic routing problem (FURL route stage test case).
#
# Cell 1.44 x 3.36 um.  NMOS in series: VSS contact x=0.24 | gate A x=0.48 |
# (internal node, no contact) | gate B x=0.96 | Y contact x=1.20, all at y=0.84.
# PMOS in parallel: VDD x=0.24 | A | Y x=0.72 | B | VDD x=1.20, at y=2.52.
# Rails, gate poly and diffusion contacts are pre-drawn (`fixed`); gate
# contacts (Cont) may only sit between the diffusions at y=1.68.  Pins A, B
# and Y are reached on Metal2 at any point of their column (alternatives);
# a rail terminal is `joined`: all its points are one piece of metal.
#
#    y=3.36  ===================== VDD rail (Metal1) =====================
#    y=2.52     [VDD]     |A     [Y]      |B     [VDD]
#    y=1.68               X Cont          X Cont
#    y=0.84     [VSS]     |A              |B     [Y]
#    y=0     ===================== VSS rail (Metal1) =====================
#             x=0.24    0.48    0.72    0.96    1.20
#
# Lengths in nm.  Widths and spaces: Gat.a/Gat.b, M1.a/M1.b, Mn.a/Mn.b,
# Cnt.a/Cnt.b, V1.a/V1.b; pads from Cnt.d (poly), M1.c1, V1.c/V1.c1, Mn.c/Mn.c1.

[[grid.layers]]
layer = "GatPoly"
xs = [480, 960]
ys = [0, 420, 840, 1260, 1680, 2100, 2520, 2940, 3360]
dirs = "Vertical"
width = 130
space = 180

[[grid.layers]]
layer = "Metal1"
xs = [0, 240, 480, 720, 960, 1200, 1440]
ys = [0, 420, 840, 1260, 1680, 2100, 2520, 2940, 3360]
dirs = "Both"
width = 160
space = 180
cost_v = 1

[[grid.layers]]
layer = "Metal2"
xs = [0, 480, 960, 1440]
ys = [0, 420, 840, 1260, 1680, 2100, 2520, 2940, 3360]
dirs = "Vertical"
width = 200
space = 210

[[grid.vias]]
name = "Cont"
cut = "Cont"
lower = "GatPoly"
upper = "Metal1"
cut_size = 160
cut_space = 180
lower_pad = [300, 300]
upper_pad = [160, 260]
cost = 1000
at = [{ x = 480, y = 1680 }, { x = 960, y = 1680 }]

[[grid.vias]]
name = "Via1"
cut = "Via1"
lower = "Metal1"
upper = "Metal2"
cut_size = 190
cut_space = 220
lower_pad = [210, 290]
upper_pad = [200, 290]
cost = 1000

[[grid.fixed]]
layer = "Metal1"
rect = { p0 = { x = 0, y = -150 }, p1 = { x = 1440, y = 150 } }
net = "VSS"

[[grid.fixed]]
layer = "Metal1"
rect = { p0 = { x = 0, y = 3210 }, p1 = { x = 1440, y = 3510 } }
net = "VDD"

[[grid.fixed]]
layer = "GatPoly"
rect = { p0 = { x = 415, y = 90 }, p1 = { x = 545, y = 3270 } }
net = "A"

[[grid.fixed]]
layer = "GatPoly"
rect = { p0 = { x = 895, y = 90 }, p1 = { x = 1025, y = 3270 } }
net = "B"

[[grid.fixed]]
layer = "Metal1"
rect = { p0 = { x = 160, y = 710 }, p1 = { x = 320, y = 970 } }
net = "VSS"

[[grid.fixed]]
layer = "Metal1"
rect = { p0 = { x = 1120, y = 710 }, p1 = { x = 1280, y = 970 } }
net = "Y"

[[grid.fixed]]
layer = "Metal1"
rect = { p0 = { x = 160, y = 2390 }, p1 = { x = 320, y = 2650 } }
net = "VDD"

[[grid.fixed]]
layer = "Metal1"
rect = { p0 = { x = 640, y = 2390 }, p1 = { x = 800, y = 2650 } }
net = "Y"

[[grid.fixed]]
layer = "Metal1"
rect = { p0 = { x = 1120, y = 2390 }, p1 = { x = 1280, y = 2650 } }
net = "VDD"

[[nets]]
name = "VSS"

[[nets.terminals]]
name = "rail"
joined = true
access = [
  { layer = "Metal1", at = { x = 0, y = 0 } },
  { layer = "Metal1", at = { x = 240, y = 0 } },
  { layer = "Metal1", at = { x = 480, y = 0 } },
  { layer = "Metal1", at = { x = 720, y = 0 } },
  { layer = "Metal1", at = { x = 960, y = 0 } },
  { layer = "Metal1", at = { x = 1200, y = 0 } },
  { layer = "Metal1", at = { x = 1440, y = 0 } }
]

[[nets.terminals]]
name = "s"
access = [
  { layer = "Metal1", at = { x = 240, y = 840 } }
]

[[nets]]
name = "VDD"

[[nets.terminals]]
name = "rail"
joined = true
access = [
  { layer = "Metal1", at = { x = 0, y = 3360 } },
  { layer = "Metal1", at = { x = 240, y = 3360 } },
  { layer = "Metal1", at = { x = 480, y = 3360 } },
  { layer = "Metal1", at = { x = 720, y = 3360 } },
  { layer = "Metal1", at = { x = 960, y = 3360 } },
  { layer = "Metal1", at = { x = 1200, y = 3360 } },
  { layer = "Metal1", at = { x = 1440, y = 3360 } }
]

[[nets.terminals]]
name = "s1"
access = [
  { layer = "Metal1", at = { x = 240, y = 2520 } }
]

[[nets.terminals]]
name = "s2"
access = [
  { layer = "Metal1", at = { x = 1200, y = 2520 } }
]

[[nets]]
name = "Y"

[[nets.terminals]]
name = "nd"
access = [
  { layer = "Metal1", at = { x = 1200, y = 840 } }
]

[[nets.terminals]]
name = "pd"
access = [
  { layer = "Metal1", at = { x = 720, y = 2520 } }
]

[[nets.terminals]]
name = "pin"
access = [
  { layer = "Metal2", at = { x = 1440, y = 840 } },
  { layer = "Metal2", at = { x = 1440, y = 1260 } },
  { layer = "Metal2", at = { x = 1440, y = 1680 } },
  { layer = "Metal2", at = { x = 1440, y = 2100 } },
  { layer = "Metal2", at = { x = 1440, y = 2520 } }
]

[[nets]]
name = "A"

[[nets.terminals]]
name = "gate"
access = [
  { layer = "GatPoly", at = { x = 480, y = 1680 } }
]

[[nets.terminals]]
name = "pin"
access = [
  { layer = "Metal2", at = { x = 0, y = 420 } },
  { layer = "Metal2", at = { x = 0, y = 840 } },
  { layer = "Metal2", at = { x = 0, y = 1260 } },
  { layer = "Metal2", at = { x = 0, y = 1680 } },
  { layer = "Metal2", at = { x = 0, y = 2100 } },
  { layer = "Metal2", at = { x = 0, y = 2520 } },
  { layer = "Metal2", at = { x = 0, y = 2940 } }
]

[[nets]]
name = "B"

[[nets.terminals]]
name = "gate"
access = [
  { layer = "GatPoly", at = { x = 960, y = 1680 } }
]

[[nets.terminals]]
name = "pin"
access = [
  { layer = "Metal2", at = { x = 960, y = 420 } },
  { layer = "Metal2", at = { x = 960, y = 840 } },
  { layer = "Metal2", at = { x = 960, y = 1260 } },
  { layer = "Metal2", at = { x = 960, y = 1680 } },
  { layer = "Metal2", at = { x = 960, y = 2100 } },
  { layer = "Metal2", at = { x = 960, y = 2520 } },
  { layer = "Metal2", at = { x = 960, y = 2940 } }
]
