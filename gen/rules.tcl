# ROW
set row(height)  2.72
set row(site)    0.46
set row(rail)    0.24
set row(nwell)   1.305
set row(edge)    0.26        ;# first diffusion column, half the diffusion space plus contact enclosure

# DIFFUSION ROWS
set dev(nbot)    0.235
set dev(ntop)    0.655
set dev(ptop)    2.485
set dev(nlicon)  {0.345 0.515}
set dev(plicon)  {2.205 2.375}
set dev(gndlicon) $dev(nlicon)
set dev(endcap)  0.13
set dev(encl)    0.125       ;# licon half width plus diffusion enclosure
set dev(break)   0.52        ;# contact to contact across a diffusion break

# GATE CONTACT BAND
set gate(licon)  {0.865 1.035}
set gate(pad)    {0.785 1.115}
set gate(padw)   0.27

# Licon rows of gates with a band option. A low contact sits on the li1 bar
# at 0.74, 0.19 um over the n diffusion; a high one keeps 0.235 um under the
# p diffusion (licon.9 with the psdm enclosure). Their li1 is the licon
# height plus 0.08 um, and a low one reaches down onto the bar.
set gate(low)    {0.845 1.015}
set gate(high)   {1.08 1.25}
set li(low)      {0.655 1.095}
set li(high)     {1.0 1.33}
set gate(npc)    {}          ;# NPC band over the whole cell, none by default

# LI1 EXTENTS
# Pads end 0.17 um short of 0.765 and 1.955, so that a gate strip beside
# one still reaches the met1 tracks at 0.85 and 1.87. They hold the
# diffusion contacts 0.08 um in from both ends and keep the 0.0561 um2
# li1 area.
set li(npad)     {0.265 0.595}
set li(ppad)     {2.125 2.455}
set li(full)     {0.265 2.455}
set li(gnd)      {-0.085 0.595}
set li(gndhalf)  0.085       ;# half width of a VGND pad
set li(pwr)      {2.125 2.805}
set li(bars)     {1.53 1.87}  ;# bar centres across the channel, clear of gate contacts and p pads

# SPACINGS
set rule(contgate) 0.14      ;# diffusion contact to gate plus half a contact
set rule(lipitch)  0.34
set rule(polyspace) 0.21
set rule(pinclear) 0.43      ;# pin to a neighbour's met1 pad, clear of the mcon pad a router lands there
set rule(lanes)  0           ;# place contacts and pin strips by their li1 lanes
set rule(polyedge) 0.105     ;# poly to the cell edge, half the poly space
set rule(liedge) 0.085       ;# li1 to the cell edge, as in the kit's cells

# MET1 TRACKS
# The sky130hd met1 grid (0.17 + 0.34 k) between the rails, tried in this
# order. Sizes are half width and half height.
set track(y)     {0.51 0.85 1.19 1.53 1.87 2.21}
set track(order) {0 5 1 4 2 3}
set met1(wire)   0.07
set met1(pad)    {0.145 0.115}   ;# round an mcon, as in the kit's cells
set met1(access) {0.16 0.13}     ;# via1 of a router landing on a pin
set met1(space)  0.14

# DENSE STYLE
# A cell type may ask for this style (cell_style_TYPE). VGND pads on the n
# side end at 0.465 um, 0.33 um wide with the licon 0.08 um inside on
# either side, so that an li1 bar at 0.74 passes over them. Gate contacts
# then slide off their gates and pin strips jog onto the li1 grid, each
# kept clear of the li1 already placed. NPC covers the high band across the
# cell, as in the kit's cells.
set style(dense) {
    dev(gndlicon) {0.295 0.465}
    li(gnd)       {-0.085 0.465}
    li(gndhalf)   0.165
    li(bars)      {0.74 1.53 1.87}
    gate(npc)     {0.98 1.35}
    rule(lanes)   1
}
