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
set dev(nlicon)  {0.36 0.53}
set dev(plicon)  {2.19 2.36}
set dev(endcap)  0.13
set dev(encl)    0.125       ;# licon half width plus diffusion enclosure
set dev(break)   0.52        ;# contact to contact across a diffusion break

# GATE CONTACT BAND
set gate(licon)  {0.865 1.035}
set gate(pad)    {0.785 1.115}
set gate(padw)   0.27
set gate(li)     {0.785 1.935}

# LI1 EXTENTS
set li(npad)     {0.275 0.615}
set li(ppad)     {2.105 2.445}
set li(full)     {0.275 2.445}
set li(talln)    {0.275 1.935}
set li(splitn)   {0.275 1.365}
set li(splitp)   {1.535 2.445}
set li(tallp)    {0.785 2.445}
set li(gnd)      {-0.085 0.615}
set li(pwr)      {2.105 2.805}

# SPACINGS
set rule(contgate) 0.14      ;# diffusion contact to gate plus half a contact
set rule(lipitch)  0.34
set rule(polyspace) 0.21

# MET1 TRACKS
set track(y)     {0.51 0.895 1.28 1.665 2.21}
set track(m2)    {0 4 1 3 2}
