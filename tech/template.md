# Grims 12-track template

The numbers below are set once, in `tech/grims12t.mk`; `tech/grims12t.tcl` is generated from it for Magic and OpenROAD, and `grims/template.py` reads it for Python. Lengths in um. Rule names are the kit's, as the KLayout deck (`sky130A_mr.drc`) and Magic's `sky130A.tech` print them.

## Grid

| item | value | source |
|---|---|---|
| site | `grims12t_site`, 0.46 x 4.08, CLASS CORE, SYMMETRY Y | `views/lef/grims12t_site.lef` |
| height | 4.08 = 12 tracks of 0.34 (met1 pitch) | GRIMS_CELL_H, GRIMS_TRACKS |
| x tracks (li1, met2) | x = 0.23 + 0.46 i | GRIMS_TRACK_X0, GRIMS_TRACK_XPITCH |
| y tracks (met1) | y = 0.17 + 0.34 j | GRIMS_TRACK_Y0, GRIMS_TRACK_YPITCH |
| rails | met1 and li1, 0.48 wide, centred on y = 0 (VGND) and y = 4.08 (VPWR); one mcon on each site's centre line | GRIMS_RAIL_W |

Tracks j = 0 and j = 11 lie under the rails; signal tracks are j = 1 to 10 (y = 0.51 to 3.57). A met1 wire on j = 1 (edge at 0.44) clears the rail (edge at 0.24) by 0.20 (met1.2: 0.14).

## Wells and implants

Every logic cell draws the same bands across its whole width:

| layer | from y | to y | drawn as |
|---|---|---|---|
| nwell | 1.96 (GRIMS_NWELL_Y) | 4.27 (4.08 + GRIMS_NWELL_OVER) | Magic `nwell` |
| pwell (VNB label only) | 0 | 1.96 | Magic `pwell` |
| nsdm | 0 | 1.96 (GRIMS_IMPLANT_Y) | `MASKHINTS_NSDM` |
| psdm | 1.96 | 4.08 | `MASKHINTS_PSDM` |
| hvtp | 1.96 | 4.08 | `MASKHINTS_HVTP` (cells with pfet_01v8_hvt) |

The implants are drawn as Magic mask hints so that their edges lie on the cell's edges, not wherever Magic's growth from each diffusion would put them: two abutted cells then meet band to band, with no sliver under 0.38. Magic 8.3.629 writes the hint properties without their values, so `tech/draw.tcl` writes the values into the saved `.mag` (Magic reads them back).

The nwell passes the top edge by 0.19, so that a cell alone still covers its pfets, and so that the rows mirrored about a VPWR rail share one nwell. Implants stop at the cell's edges: a cell in the mirrored row may carry the other implant there (the tap's p+ tap band meets a logic cell's nsdm across VGND).

What the bands allow, and the rules that fix it:

| rule | value | consequence in a logic cell |
|---|---|---|
| diff/tap.9: n+ diffusion to nwell | 0.34 | nfet diffusion top <= 1.62 |
| diff/tap.8: nwell overlap of p+ diffusion | 0.18 | pfet diffusion 2.14 <= y <= 4.09 |
| nsdm/psdm enclosure of diffusion | 0.125 | weaker than the two above |
| difftap.3: diffusion spacing | 0.27 | every diffusion >= 0.135 from each cell edge, so abutted and mirrored cells keep 0.27 |
| nwell.1: width | 0.84 | band is 2.31 tall |
| nwell.2a: spacing | 1.27 | bands of one row abut; rows mirrored about VPWR overlap; across VGND the bands are 3.92 apart |
| nsdm.1, nsdm.2, psdm.1, psdm.2, hvtp.1, hvtp.2: width, spacing | 0.38 | bands are full-width; the tap, which has no hvtp, leaves a 0.46 gap between neighbours' hvtp |

So between the nfet zone (y <= 1.62) and the pfet zone (y >= 2.14) lies a 0.52 band, widened in each cell as its poly contacts need (licon.14: poly contact to diffusion 0.19).

## Tap cell

`grims12t_tap_1` is one site wide. Its p+ tap (y 0.135 to 0.545) lies under VGND and its n+ tap (y 3.535 to 3.945) under VPWR, each 0.19 wide (x 0.135 to 0.325) with one licon (tap enclosure of licon 0.01 across and 0.12 along, licon.7). Both taps keep 0.135 from every cell edge, so taps side by side and in mirrored rows keep 0.27 apart (difftap.3). Its implants are its own: psdm from y = 0 to 0.67 and nsdm from 3.41 to 4.08, each 0.125 past its tap; it meets the neighbours' opposite implant edge to edge, which is legal (the deck forbids an overlap over active). Its nwell passes each side by 0.045 so that it covers the n+ tap by 0.18 (diff/tap.10) where a neighbour's band does not.

The tap has no transistor, so Magic writes no areaid.sc (81/4) for it: Magic derives that layer from the scnfet, scpfet and scpfethvt devices and the abutment box. The template asks for areaid.sc in every cell, so the tap stands on `signoff/pending` (`grims:template:tap_areaid_sc`) until it carries one.

## Tap spacing

The kit's latch-up rules (LU.2 for n+ diffusion and a p+ tap, LU.3 for p+ diffusion and an n+ tap) require every diffusion within 15.0 um of a tap of its well. Magic's sky130A tech (`ptap_reach`, `ntap_reach` in its DRC style) grows each tap licon by 14.915 um in square steps that stay inside the well, so the reach is 15.0 um from the licon's centre, measured along x and along y separately (a square, not a circle), and along the row it is the horizontal distance.

In a row with taps whose licon centres are P apart, every point between two taps lies within P/2 of one of them. Hence:

    P_max = 2 R_LU = 2 x 15.0 = 30.0 um
    TAP_PITCH_SITES = floor(P_max / SITE_W) = floor(30.0 / 0.46) = floor(65.2) = 65
    P = 65 x 0.46 = 29.90 um, centre to centre, the largest tap-to-tap distance in a row

One site more (66 sites, 30.36 um) leaves a strip 0.36 um wide midway that no tap reaches; a diffusion there fails LU.2 or LU.3 (test `tests/test_template.py`, which runs Magic's full DRC on both rows). At a row's ends the first and last taps must lie within 15.0 um of the row's first and last diffusion.

Uses of the figure:

| user | how |
|---|---|
| control block `grims12t_ctrl` | OpenROAD `tapcell` in `blocks/ctrl/pnr.tcl`, its distance derived from GRIMS_TAP_PITCH_SITES (the script states how) |
| datapath `grims12t_capreg16` (not built yet) | each bit row holds two taps, at its ends; the sedff and sdff between them must span less than 29.90 um, tap centre to tap centre |
| signoff | checks the control block's GDS with the kit's decks and Magic's full rules, which include LU.2 and LU.3 |
