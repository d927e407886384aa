scdoze::cell scdoze_iso0_1 8 -kind always-on

# COLUMNS
#   T  0.72         VDDAO tie, alone in the P row
#   P  1.43-3.47    isob [MP0 ISO] VDDAO [MP2 isob] n [MP1 A] VDDAO [MP3 n] X
#   N  0.92-2.45    isob [MN0 ISO] VSS [MN2 isob] s [MN1 A] n
#      2.96-3.47    VSS [MN3 n] X
# The N stack needs one break and the P stack none, so the N row runs one
# gate pitch further left, under the tie. ISO, isob and A each step one
# pitch right on poly from the N gate to the P gate. The n drains share a
# column and join on one strap.

# Magic draws pSD 0.18 um around P diffusion and 0.30 um around a PFET
# gate. At the right side that leaves the pSD of MP3 0.045 um short of the
# side and 0.12 um lower at both ends than beside the gate, so a mirrored
# copy or a kit cell (pSD 1.76 to 3.60 um, 0.07 um past its side) would
# meet it with a gap or notch under 0.31 um (pSD.b). No chain on the site
# grid ends the diffusion 0.18 um from the side. The X drain therefore
# gets 0.045 um more diffusion at the side and 0.12 um above and below,
# which brings its pSD to the side from 1.88 to 3.60 um.

# TRACKS
#   y 1.25   ISO poly to its contact left of the N row
#   y 1.37   A poly step
#   y 1.46   n from its strap to the MN3/MP3 gate
#   y 1.70   isob from both drains to its contact and poly step
#   y 1.93   A contact on the MP1 side of the step
#   y 2.10   ISO poly step
#   p        VDDAO via stacks on both source columns
# Pins: ISO left of the N row, A between the n strap and MP3, X a strap at
# the right side that clears the n contact.

namespace eval scdoze::iso0 {
namespace path ::scdoze

# DEVICES
aotie -site 1

pmos MP0 -w 0.42 -site 3 -bottom 2.69
pmos MP2 -w 0.64 -after MP0
pmos MP1 -w 0.64 -after MP2
pmos MP3 -w 1.12 -after MP1

nmos MN1 -w 0.64 -under MP2
nmos MN2 -w 0.64 -before MN1
nmos MN0 -w 0.42 -before MN2 -bottom 0.55
nmos MN3 -w 0.74 -under MP3

# CONTACTS
contacts MN2 1 none

# X drain widened for the pSD at the side, clear of its contacts
set edge [expr {[col MP3 1] + 0.15}]
rect pdiff $edge [bottom MP3] [expr {$edge + 0.045}] [top MP3]
foreach {low high} [list [expr {[bottom MP3] - 0.12}] [bottom MP3] [top MP3] [expr {[top MP3] + 0.12}]] {
    rect pdiff [expr {$edge - 0.105}] $low [expr {$edge + 0.045}] $high
}

# SUPPLIES
rail MN2 0
rail MN3 0
aovia [col MP0 1] [y p]
aovia [col MP1 1] [y p]

# GATES
poly [gate MN0] 1.15 [gate MN0] 2.10 [gate MP0] 2.10 [gate MP0] 2.51
poly 0.44 1.25 [gate MN0] 1.25
poly [gate MN2] 1.30 [gate MN2] 1.70 [gate MP2] 1.70 [gate MP2] 2.48
poly [gate MN1] 1.30 [gate MN1] 1.37 [gate MP1] 1.37 [gate MP1] 2.48
column MN3 MP3

# ISO
pcont 0.44 1.25
pin ISO 0.29 0.75 0.59 2.25 -direction input

# isob
pcont [gate MN2] 1.70
m1 [col MN0 0] [y n] [col MN0 0] 1.70 [gate MN2] 1.70
m1 [col MP0 0] [y p] [col MP0 0] 1.70

# n
m1 [col MN1 1] [y n] [col MN1 1] [y p]
m1 [col MN1 1] 1.46 [gate MN3] 1.46
pcont [gate MN3] 1.46

# A
pcont 2.79 1.93 v
pin A 2.71 1.76 3.01 2.55 -direction input

# X: the drain straps and a bar at the side between them
pin X 3.53 0.55 3.75 3.23 -direction output
ports {A ISO X}
}
