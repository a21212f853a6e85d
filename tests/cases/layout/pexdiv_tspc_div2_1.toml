# ----------------------------------------------------------------------------
# pexdiv_tspc_div2_1.toml: hand-drawn placement and routing of the divider
# ----------------------------------------------------------------------------
# The cell was drawn from this description until the synthesiser routed it.
# It stays as a case for the layout writer, the placement checker and the
# router.
# Coordinates are in um from the lower left corner of the prBoundary and lie
# on the 5 nm grid. CLK runs in a GatPoly lane between the NMOS row and the
# VSS tie, and S in one between the PMOS row and the VDD tie, so the Metal1
# channel is left to X, Y and the pins.

cell  = "pexdiv_tspc_div2_1"
sites = 10

# ----------------------------------------------------------------------------
# Diffusion rows and strips
# ----------------------------------------------------------------------------

[rows]
n = { bottom = 0.71, top = 1.44 }
p = { bottom = 2.06, top = 3.07 }

[[strip]]
row   = "n"
left  = 0.72
right = 2.44

[[strip]]
row   = "n"
left  = 2.65
right = 4.46

[[strip]]
row   = "p"
left  = 0.41
right = 2.44

[[strip]]
row   = "p"
left  = 2.96
right = 4.46

# ----------------------------------------------------------------------------
# Devices (gate centre and the side of the source terminal)
# ----------------------------------------------------------------------------

[[device]]
name   = "MP2"
x      = 0.815
source = "right"

[[device]]
name   = "MP1"
x      = 1.125
source = "right"

[[device]]
name   = "MP3"
x      = 1.99
source = "left"

[[device]]
name   = "MP4"
x      = 3.41
source = "right"

[[device]]
name   = "MP5"
x      = 4.055
source = "left"

[[device]]
name   = "MN1"
x      = 1.125
source = "right"

[[device]]
name   = "MN2"
x      = 1.635
source = "left"

[[device]]
name   = "MN3"
x      = 1.945
source = "left"

[[device]]
name   = "MN4"
x      = 3.055
source = "right"

[[device]]
name   = "MN5"
x      = 3.365
source = "right"

[[device]]
name   = "MN6"
x      = 4.055
source = "left"

# ----------------------------------------------------------------------------
# Contacts (centre; on Activ or GatPoly; Metal1 endcaps along x or y)
# ----------------------------------------------------------------------------

[[contact]]
net    = "X"
on     = "Activ"
x      = 0.87
y      = [0.86, 1.29]

[[contact]]
net    = "VSS"
on     = "Activ"
x      = 1.38
y      = [0.86, 1.29]

[[contact]]
net    = "Y"
on     = "Activ"
x      = 2.29
y      = [0.86, 1.29]

[[contact]]
net    = "S"
on     = "Activ"
x      = 2.80
y      = [1.29]

[[contact]]
net    = "VSS"
on     = "Activ"
x      = 3.80
y      = [0.86, 1.29]

[[contact]]
net    = "Q"
on     = "Activ"
x      = 4.31
y      = [0.86, 1.29]

[[contact]]
net    = "X"
on     = "Activ"
x      = 0.56
y      = [2.21, 2.55, 2.89]

[[contact]]
net    = "VDD"
on     = "Activ"
x      = 1.38
y      = [2.21, 2.55, 2.89]

[[contact]]
net    = "Y"
on     = "Activ"
x      = 2.29
y      = [2.21, 2.55, 2.89]

[[contact]]
net    = "S"
on     = "Activ"
x      = 3.11
y      = [2.21]
endcap = "x"

[[contact]]
net    = "S"
on     = "Activ"
x      = 3.11
y      = [2.55, 2.89]

[[contact]]
net    = "VDD"
on     = "Activ"
x      = 3.80
y      = [2.21, 2.55, 2.89]

[[contact]]
net    = "Q"
on     = "Activ"
x      = 4.31
y      = [2.21, 2.55, 2.89]

[[contact]]
net    = "CLK"
on     = "GatPoly"
x      = 0.48
y      = [1.00]
endcap = "y"

[[contact]]
net    = "X"
on     = "GatPoly"
x      = 1.55
y      = [1.68]
endcap = "x"

[[contact]]
net    = "S"
on     = "GatPoly"
x      = 2.66
y      = [2.21]
endcap = "y"

[[contact]]
net    = "Y"
on     = "GatPoly"
x      = 3.45
y      = [1.68]
endcap = "x"

# ----------------------------------------------------------------------------
# GatPoly routes (centre lines, 0.13 um wide)
# ----------------------------------------------------------------------------

[[wire]]
net   = "CLK"
layer = "GatPoly"
path  = [[0.815, 2.06], [0.815, 1.865], [0.48, 1.865], [0.48, 0.285]]

[[wire]]
net   = "CLK"
layer = "GatPoly"
path  = [[0.415, 0.285], [3.12, 0.285]]

[[wire]]
net   = "CLK"
layer = "GatPoly"
path  = [[1.945, 0.285], [1.945, 2.06]]

[[wire]]
net   = "CLK"
layer = "GatPoly"
path  = [[3.055, 0.285], [3.055, 0.71]]

[[wire]]
net   = "S"
layer = "GatPoly"
path  = [[1.06, 3.495], [4.12, 3.495]]

[[wire]]
net   = "S"
layer = "GatPoly"
path  = [[1.125, 1.44], [1.125, 2.06]]

[[wire]]
net   = "S"
layer = "GatPoly"
path  = [[1.125, 3.07], [1.125, 3.495]]

[[wire]]
net   = "S"
layer = "GatPoly"
path  = [[4.055, 1.44], [4.055, 2.06]]

[[wire]]
net   = "S"
layer = "GatPoly"
path  = [[4.055, 3.07], [4.055, 3.495]]

[[wire]]
net   = "S"
layer = "GatPoly"
path  = [[2.66, 3.495], [2.66, 2.21]]

[[wire]]
net   = "Y"
layer = "GatPoly"
path  = [[3.365, 1.44], [3.365, 2.06]]

# Widens the poly between the Y pad and the longer MP4 gate, so no notch is left
[[wire]]
net   = "Y"
layer = "GatPoly"
path  = [[3.41, 1.62], [3.41, 1.88]]
width = 0.22

# ----------------------------------------------------------------------------
# Metal1 routes (centre lines, 0.16 um wide)
# ----------------------------------------------------------------------------

[[wire]]
net   = "X"
layer = "Metal1"
path  = [[0.56, 2.89], [0.56, 1.68], [1.55, 1.68]]

[[wire]]
net   = "X"
layer = "Metal1"
path  = [[0.87, 1.68], [0.87, 0.86]]

[[wire]]
net   = "VSS"
layer = "Metal1"
path  = [[1.38, 0.0], [1.38, 1.29]]

[[wire]]
net   = "VSS"
layer = "Metal1"
path  = [[3.80, 0.0], [3.80, 1.29]]

[[wire]]
net   = "VDD"
layer = "Metal1"
path  = [[1.38, 3.78], [1.38, 2.21]]

[[wire]]
net   = "VDD"
layer = "Metal1"
path  = [[3.80, 3.78], [3.80, 2.21]]

[[wire]]
net   = "Y"
layer = "Metal1"
path  = [[2.29, 0.86], [2.29, 2.89]]

[[wire]]
net   = "Y"
layer = "Metal1"
path  = [[2.29, 0.86], [3.21, 0.86], [3.21, 1.68], [3.45, 1.68]]

[[wire]]
net   = "S"
layer = "Metal1"
path  = [[2.80, 1.29], [2.80, 2.21]]

[[wire]]
net   = "S"
layer = "Metal1"
path  = [[2.66, 2.21], [3.11, 2.21], [3.11, 2.89]]

[[wire]]
net   = "Q"
layer = "Metal1"
path  = [[4.31, 0.86], [4.31, 2.89]]

# ----------------------------------------------------------------------------
# Pins (Metal1 boxes that a Metal2 track reaches)
# ----------------------------------------------------------------------------
# Each pin also holds a Via1 landing on the 0.42 um Metal2 grid that the
# OpenROAD platform lays out, besides the technology LEF's 0.48 um tracks.

[[pin]]
net = "CLK"
box = [0.30, 0.80, 0.61, 1.20]

[[pin]]
net = "Q"
box = [3.85, 1.60, 4.43, 1.90]
