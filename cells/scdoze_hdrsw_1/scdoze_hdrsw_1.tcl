scdoze::cell scdoze_hdrsw_1 13 -kind always-on

# COLUMNS
#   tie  0.57-0.87     n-well tie to VDDAO on site 1
#   P    1.275-5.655   one diffusion:
#        SLEEP_OUT [MP1 sb] VDDAO [MP2 x6] VDDAO [MP0 SLEEP] sb
#        with the header's VDDAO and VDD columns alternating
#   N    1.275-2.085   MN1 under MP1, SLEEP_OUT and VSS
#        4.845-5.655   MN0 under MP0, VSS and sb
# The tie keeps P diffusion 0.21 um off its own (Act.b), so MP1 can sit no
# further left than site 3. P diffusion keeps 0.56 um from the right side
# (pSD.b against a kit neighbour). The NMOS zone under the header stays
# empty.

# TRACKS
#   1.44  sb from the first inverter to the MN1/MP1 gate contact
#   t5    SLEEP_OUT to the header gate contact; SLEEP contact
#   p     VDDAO via stacks on the four header sources
# The header fingers meet on a poly bar under the P diffusion. sb leaves
# under the SLEEP pin, whose contact stands left of the gate to keep clear
# of the sb column.

namespace eval scdoze::hdrsw {
namespace path ::scdoze

aotie -site 1

# DEVICES
pmos MP1 -w 1.12 -site 3
pmos MP2 -w 1.12 -nf 6 -after MP1
pmos MP0 -w 0.42 -after MP2 -bottom 2.69
nmos MN1 -w 0.74 -under MP1
nmos MN0 -w 0.42 -under MP0 -bottom 0.55

# CONTACTS
# The MN1 source stays low, clear of the sb contact beside it.
band MN1 1

# SUPPLIES
rail MN1 1
rail MN0 0
foreach index {1 3 5} {
    rail MP2 $index
}
foreach index {0 2 4 6} {
    aovia [col MP2 $index] [y p]
}

# GATE COLUMNS
column MN1 MP1
column MN0 MP0

# SLEEP: contact left of the gate, pin above sb
set x [expr {[gate MN0] - 0.085}]
pcont $x [y t5] v
pin SLEEP [expr {$x - 0.08}] 1.70 [expr {$x + 0.08}] 2.40 -direction input

# sb: drains of the first inverter, then under the header to MN1/MP1
set x [expr {[gate MN1] + 0.085}]
m1 [col MN0 1] [y n] [col MN0 1] [y p]
m1 [col MN0 1] 1.44 $x 1.44
pcont $x 1.44 v

# SLEEP_OUT: drains of the second inverter, the whole column as the pin
m1 [col MN1 0] [y t5] [gate MP2] [y t5]
pin SLEEP_OUT [expr {[col MN1 0] - 0.08}] [expr {[bottom MN1] + 0.07}] \
    [expr {[col MN1 0] + 0.08}] [expr {[top MP1] - 0.07}] -direction output

# HEADER GATE
# The six fingers join on a poly bar, and SLEEP_OUT reaches the bar only
# through the single contact drawn by the pcont line below. The planted
# fault switch_gate_contact_removed deletes that line.
lassign [poly_ends MP2] low
rect poly [expr {[gate MP2] - [half_length MP2]}] [expr {$low - 0.20}] \
    [expr {[gate MP2 end] + [half_length MP2]}] $low
pcont [gate MP2] [y t5]
}
