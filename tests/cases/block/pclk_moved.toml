# Opwor slice template
#
# Every number that the layout generator, the LEF writer, the array builder
# and the slice deck use for the frame of a slice lives here and nowhere else.
# Lengths are in um. Version 1 keeps every value of the plan. It was confirmed
# by drawing opwor_tap_1 and opwor_domino_or8_1 and abutting them in every
# pair and flip: `signoff run signoff/opwor.toml`, checks drc and abutment,
# found no violation in either slice or on 10 side-by-side junctions in 7 rows.
# A change after that is a new version, which regenerates every slice and gets
# a design review.

version = 1

# Kit rule: every drawn coordinate lies on this grid.
grid = 0.005

# The kit's Metal2 pitch (offset 0). Slice widths, the x placement step and
# every bus centre are multiples of it, so a bus blocks exactly one router track.
track = 0.48

# Row pitch in y. Eighteen Metal1 tracks of 0.42 um.
row = 7.56

[site.opwor_slice]
# 28 Metal2 pitches. Fits every single-height slice of the first five.
width = 13.44
height = 7.56
class = "CORE"
symmetry = "X"

[site.opwor_slice2]
# Two rows. The comparator and the counter bit with driver need 110 to 140 um2.
# The plain counter bit needs it too. On one row its clock inverters and latch
# took 28 devices up to x = 8.58 um, and the other 20 devices and four pins did
# not fit in the 4.5 um left, since several of their nets had to cross on Metal2
# and the LEF's single Metal2 OBS box would have covered the pin tracks.
width = 13.44
height = 15.12
class = "CORE"
symmetry = "X"

[rail]
# Same rail as the kit's own cells. VSS sits on y = 0 and on every multiple of
# two rows, VDD on the odd rows, so R0 and MX rows share rails.
layer = "Metal1"
width = 0.44

[tie]
# Substrate tie: Activ in pSD, 0.30 um tall about each VSS rail, full width.
substrate_height = 0.30
# NWell tie: Activ in NWell, 0.30 um tall about each VDD rail, full width.
nwell_height = 0.30
# Contacts on the rail's centre line at first + k * pitch. A mirrored neighbour
# and a flipped row then land their contacts exactly on these. Contacts at
# 0.32 + 0.48 k half-overlapped a mirrored neighbour's in a trial abutment and
# broke CntB.a1, CntB.b and CntB.b2.
contact_first = 0.24
contact_pitch = 0.48

[nwell]
# From half the row up to 0.39 um past the VDD rail, and 0.24 um past each
# side, so it merges with both neighbours and with the flipped row above.
# 0.39 um is the NWell tie's 0.15 um half height plus the kit's 0.24 um NWell
# enclosure of an N+ tie (NW.e).
bottom = 3.78
over_rail = 0.39
side = 0.24

[psd]
# Over the substrate tie and over the PMOS band, 0.07 um past each side so
# that no pSD notch forms where two slices meet.
tie_half = 0.18
band_bottom = 3.79
# Stops 0.03 um below the NWell tie (pSD.d1).
band_top = 7.38
side = 0.07

[keepout]
# Only the rails, rail ties, NWell, pSD, buses and spines come closer than
# this to any side, at the top and bottom sides too. Half of Act.b, M2.b and
# pSD.d, so two slices meet safely in any flip.
side = 0.12

[boundary]
layer = "prBoundary"

# Column buses. Each runs the full slice height at a fixed x, so it continues
# across every north-south abutment, and MX flips keep its x. A bus with
# drawn = false is a keep-out on its layer from version 1 on, so drawing it
# later changes no device.

[[bus]]
net = "PCLK"
layer = "Metal2"
x = 0.48
width = 0.20
drawn = true
meaning = "Domino clock, low precharges and high evaluates"

[[bus]]
net = "CK"
layer = "Metal2"
x = 1.44
width = 0.20
drawn = true
meaning = "Counter and shift clock"

[[bus]]
net = "RD"
layer = "Metal2"
x = 1.92
width = 0.20
drawn = true
meaning = "Read-out mode, high shifts the counter chain"

[[bus]]
net = "HCLR_N"
layer = "Metal2"
x = 2.40
width = 0.20
drawn = true
meaning = "Clear of the hit latches, active low"

[[bus]]
net = "RST_N"
layer = "Metal2"
x = 2.88
width = 0.20
drawn = true
meaning = "Asynchronous reset of the counter bits, active low"

[[bus]]
net = "EN_N"
layer = "Metal2"
x = 3.36
width = 0.20
drawn = true
meaning = "Enable of the ratioed gates, active low"

[[bus]]
net = "ADDR0"
layer = "Metal2"
x = 3.84
width = 0.20
drawn = false
meaning = "Column address bit 0 of the comparator"

[[bus]]
net = "ADDR1"
layer = "Metal2"
x = 4.32
width = 0.20
drawn = false
meaning = "Column address bit 1 of the comparator"

[[bus]]
net = "ADDR2"
layer = "Metal2"
x = 4.80
width = 0.20
drawn = false
meaning = "Column address bit 2 of the comparator"

[[bus]]
net = "ADDR3"
layer = "Metal2"
x = 5.28
width = 0.20
drawn = false
meaning = "Column address bit 3 of the comparator"

[[bus]]
net = "ADDR4"
layer = "Metal2"
x = 5.76
width = 0.20
drawn = false
meaning = "Column address bit 4 of the comparator"

[[bus]]
net = "ADDR5"
layer = "Metal2"
x = 6.24
width = 0.20
drawn = false
meaning = "Column address bit 5 of the comparator"

[[bus]]
net = "ADDR6"
layer = "Metal2"
x = 6.72
width = 0.20
drawn = false
meaning = "Column address bit 6 of the comparator"

[[bus]]
net = "ADDR7"
layer = "Metal2"
x = 7.20
width = 0.20
drawn = false
meaning = "Column address bit 7 of the comparator"

[[bus]]
net = "DBUS"
layer = "Metal3"
x = 10.56
width = 0.30
drawn = false
meaning = "Tri-state column data line"

[[bus]]
net = "WOR"
layer = "Metal3"
x = 12.00
width = 0.30
drawn = false
meaning = "Bipolar wired-OR column line"

# Supply spines of the tap slice, on Metal3 over the full height, each joined
# to every rail of its net by a via stack on the free Metal2 half. A column of
# taps joins the rails of rows that R0 and MX flips otherwise leave apart.

[[spine]]
net = "VDD"
layer = "Metal3"
left = 7.68
right = 8.64

[[spine]]
net = "VSS"
layer = "Metal3"
left = 9.12
right = 10.08

[taps]
# Latch-up distance of rules LU.a and LU.b. A slice without ties sits within
# it of a tap slice.
distance = 20.0
