# Grims 12-track template: the one source of every number that more than one
# tool uses. Make includes this file; tech/grims12t.tcl is generated from it
# (make tech/grims12t.tcl) for Magic and OpenROAD; grims/template.py reads it
# for Python. Lengths in um. tech/template.md explains each value.

GRIMS_SITE := grims12t_site
GRIMS_SITE_W := 0.46
GRIMS_CELL_H := 4.08
GRIMS_TRACKS := 12

# Pin and routing grid: x = X0 + XPITCH i (li1, met2 columns), y = Y0 + YPITCH j (met1).
GRIMS_TRACK_X0 := 0.23
GRIMS_TRACK_XPITCH := 0.46
GRIMS_TRACK_Y0 := 0.17
GRIMS_TRACK_YPITCH := 0.34

# Rails: VGND centred on y = 0, VPWR centred on y = CELL_H, met1 and li1 alike.
GRIMS_RAIL_W := 0.48

# Wells and implants, equal in every logic cell (tech/template.md).
# nwell from NWELL_Y up to CELL_H + NWELL_OVER; nsdm below IMPLANT_Y, psdm above.
GRIMS_NWELL_Y := 1.96
GRIMS_NWELL_OVER := 0.19
GRIMS_IMPLANT_Y := 1.96

# Latch-up (LU.2, LU.3): every diffusion within LU_REACH of a tap licon centre
# of its well. Tap-to-tap pitch in a row, centre to centre, in whole sites:
# TAP_PITCH_SITES = floor(2 LU_REACH / SITE_W) (tech/template.md).
GRIMS_LU_REACH := 15.0
GRIMS_TAP_PITCH_SITES := 65
