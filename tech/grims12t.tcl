# Generated from tech/grims12t.mk by 'make tech/grims12t.tcl'; do not edit.
# Grims 12-track template numbers

set GRIMS_SITE grims12t_site
set GRIMS_SITE_W 0.46
set GRIMS_CELL_H 4.08
set GRIMS_TRACKS 12

# Track grid, x = X0 + XPITCH i (li1, met2) and y = Y0 + YPITCH j (met1)
set GRIMS_TRACK_X0 0.23
set GRIMS_TRACK_XPITCH 0.46
set GRIMS_TRACK_Y0 0.17
set GRIMS_TRACK_YPITCH 0.34

# Rails on met1 and li1, VGND centred on y = 0 and VPWR on y = CELL_H
set GRIMS_RAIL_W 0.48

# Wells and implants
set GRIMS_NWELL_Y 1.96
set GRIMS_NWELL_OVER 0.19
set GRIMS_IMPLANT_Y 1.96
set GRIMS_IMPLANT_OVER 0.19

# Latch-up reach and tap pitch, floor(2 LU_REACH / SITE_W)
set GRIMS_LU_REACH 15.0
set GRIMS_TAP_PITCH_SITES 65
