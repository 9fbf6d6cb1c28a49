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
| nsdm | -0.19 (0 - GRIMS_IMPLANT_OVER) | 1.96 (GRIMS_IMPLANT_Y) | `MASKHINTS_NSDM` |
| psdm | 1.96 | 4.27 (4.08 + GRIMS_IMPLANT_OVER) | `MASKHINTS_PSDM` |
| hvtp | 1.96 | 4.08 | `MASKHINTS_HVTP` (cells with pfet_01v8_hvt) |

The implants are drawn as Magic mask hints so that their edges lie on the cell's edges, not wherever Magic's growth from each diffusion would put them: two abutted cells then meet band to band, with no sliver under 0.38. Magic 8.3.629 writes the hint properties without their values, so `tech/draw.tcl` writes the values into the saved `.mag` (Magic reads them back).

The nwell passes the top edge by 0.19, so that a cell alone still covers its pfets, and so that the rows mirrored about a VPWR rail share one nwell. The implants pass each rail by 0.19 in the same way, so that the mirrored rows overlap band to band: every cell carries nsdm for 0.19 on each side of VGND and psdm for 0.19 on each side of VPWR, the tap included. A cell whose implants stopped at the rail would meet a diagonal neighbour in the mirrored row corner to corner, or through a neck under 0.38 um, wherever the two rows present different implants at the rail (nsdm.1, nsdm.2, psdm.1, psdm.2).

What the bands allow, and the rules that fix it:

| rule | value | consequence in a logic cell |
|---|---|---|
| diff/tap.9: n+ diffusion to nwell | 0.34 | nfet diffusion top <= 1.62 |
| diff/tap.8: nwell overlap of p+ diffusion | 0.18 | pfet diffusion 2.14 <= y <= 4.09 |
| nsdm/psdm enclosure of diffusion | 0.125 | weaker than the two above |
| difftap.3: diffusion spacing | 0.27 | every diffusion >= 0.135 from each cell edge, so abutted and mirrored cells keep 0.27 |
| nwell.1: width | 0.84 | band is 2.31 tall |
| nwell.2a: spacing | 1.27 | bands of one row abut; rows mirrored about VPWR overlap; across VGND the bands are 3.92 apart |
| nsdm.1, nsdm.2, psdm.1, psdm.2, hvtp.1, hvtp.2: width, spacing | 0.38 | bands are full-width, and pass the rails by 0.19 |

So between the nfet zone (y <= 1.62) and the pfet zone (y >= 2.14) lies a 0.52 band, widened in each cell as its poly contacts need (licon.14: poly contact to diffusion 0.19).

## Tap cell

`grims12t_tap_1` is one site wide. Its p+ tap (y 0.325 to 0.735) lies above VGND and its n+ tap (y 3.345 to 3.755) below VPWR, each 0.19 wide (x 0.135 to 0.325) with one licon (tap enclosure of licon 0.01 across and 0.12 along, licon.7), joined to its rail on li1. Both taps keep 0.135 from the side edges, so taps side by side keep 0.27 apart (difftap.3). Across each rail the tap carries the logic cells' implant for 0.19 on either side (nsdm from y = -0.19 to 0.19, psdm from 3.89 to 4.27); its own implants lie between, psdm from 0.19 to 0.86 and nsdm from 3.22 to 3.89, each 0.125 past its tap, and meet the neighbours' opposite implant edge to edge, which is legal (the deck forbids an overlap over active). Its hvtp is the logic cells' band (1.96 to 4.08), so that the hvtp of a row stays full-width at the tap. Its nwell passes each side by 0.045 so that it covers the n+ tap by 0.18 (diff/tap.10) where a neighbour's band does not.

## Fill cell

`grims12t_fill_1` is one site wide and holds no device: the rails, the well bands and the logic cells' implant and hvtp bands. The control block fills the gaps of its rows with it, so that every gap carries the same bands as the cells beside it.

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

## Pins and metal

Every input pin reaches transistor gates only; a data pin's capacitance still changes with the levels of the other inputs. Every signal pin offers at least two legal mcon points on the track grid that are not one y track apart (two mcons one y track apart are 0.17 um apart, under mcon.2's 0.19 um). A point is legal when the mcon lies wholly on the pin's li1 and its met1 pad keeps met1.2 from all other met1 of the LEF. A flop's CLK pin is a vertical li1 strap on one x track with at least three legal via-stack points, no two on adjacent y tracks, for a met2 column.

No cell runs met1 from signal track 1 to track 10, and each cell's LEF shows all its met1 as pin or OBS geometry. The datapath's horizontal wires run where no cell has met1, or on met3. The datapath places row cells N and FS only (mirrored rows keep x, so each stage's CLK, DE and SE pins lie on one column); OpenROAD blocks may flip freely.

## Flop core

The flops share one core, drawn by `grims_flop_core` in `tech/flopcore.tcl`: the master (transmission gate, clocked feedback, inverter and feedback gate), the slave (the same), the local clock inverter and the output stage. A flop adds its own input mux to the left of the core. Every x of the core is an offset from the CLK strap, so a flop with a wider mux keeps the strap at the same offset from its core.

The core uses four device tiers, so that the 12 tracks hold two devices per column where the clock allows, and one place of its own (CKP) for the clock inverter's pfet:

| tier | y (um) | holds |
|---|---|---|
| N1 | 0.29 to 0.71 | unclocked nfets; the clock inverter's nfet (0.29 to 0.65, 0.36 um); the output nfet (0.29 to 0.94) |
| N2 | 1.23 to 1.59 | the clocked nfets (0.36 um, `special_nfet_01v8`) and the slave's feedback nfet |
| P1 | 2.14 to 2.56 | the clocked pfets (pfet_01v8) beside the master's and slave's inverter and feedback pfets (pfet_01v8_hvt) |
| P2 | 3.42 to 3.84 | the slave's feedback pfet (hvt); the output pfet (2.84 to 3.84, hvt) |
| CKP | 3.04 to 3.76 | the clock inverter's pfet (pfet_01v8, W 0.42 um across x) on the strap's x track, its gate a poly branch from the B column at y 3.325 to 3.475 |

Between the tiers lie li1 lanes: L0 (y 0.50, the N1 contact row), L1 (0.955), MID (1.865, poly contacts at 1.82 to keep 0.235 um from P1), U1 (2.77) and U2 (3.11). The clock inverter's pfet has its drain contact on U2 and its source strapped on li1 to VPWR. Each clocked column's N2 and P1 gates share one poly line, contacted on the CLK bar in MID or on a pad in U2 or below N2.

| item | value |
|---|---|
| CLK strap | li1, 0.17 um wide, y 0.765 to 2.295, on the x track 5.29 um from the cell's origin in grims12t_sdff_1 and 6.67 um in grims12t_sedff_1; via-stack points at y tracks 2, 4 and 6 |
| core, relative to the strap | from x - 2.395 (left diffusion edge) to x + 3.27 (right edge) |
| clock inverter | its nfet in N1 under the clocked pair of the master's CLK column (B); its pfet in CKP over the strap, gated from B |

### HVTP outline and the clocked pfets

Every pfet_01v8 channel is at least 0.36 um from every pfet_01v8_hvt channel and never shares an uncontacted diffusion with one. Magic writes HVTP around each hvt pfet (0.18 um) and bridges gaps under 0.38 um, and its own DRC does not flag a clocked pfet written under HVTP; only the GDS-based LVS of sign-off does. So the flops draw HVTP as mask hints, and these outlines are the whole HVTP of each flop (x from the CLK strap xs, drawn by `grims_flop_core` and the cell's script):

| rectangle | x | y |
|---|---|---|
| mux and master's hvt pfets | 0 to xs - 1.245 | 1.96 to 4.08 |
| band over the clocked pfets of P1 and over the slave's feedback pfet | xs - 1.245 to xs + 1.87 | 2.74 to 4.08 |
| hole in the band, around the clock inverter's gate (no HVTP) | xs - 0.39 to xs + 0.39 | 3.145 to 3.655 |
| slave's inverter pfet and output pfet | xs + 1.87 to the cell edge | 1.96 to 4.08 |

The clocked pfets of P1 (top edge 2.56) lie 0.18 um under the band. The clock inverter's pfet lies inside the band, in a hole that keeps 0.18 um from its channel. Its gate runs along x, so the channel ends at y 3.475 and the band keeps 0.405 um below the hole and 0.425 um above it, both over the 0.38 um of hvtp.1. A hole open to the top rail would meet the HVTP edges of a flipped or shifted row above at some site offset, as a sliver or a corner under 0.38 um (hvtp.1, hvtp.2). With the hole closed, every flop's HVTP is full-width at the top rail, like every other logic cell's.

The master's hvt feedback pfet and its clocked feedback pfet share a contacted diffusion with their channels 0.37 um apart; the HVTP edge lies midway, 0.185 um from each.

### grims12t_sedff_1

grims12t_sedff_1 is 22 sites wide. Its AOI222 mux keeps the AOI's nfets in N1 and its pfets in P1 (2.20 to 2.84), and stacks the two inverters on the DE and SE columns, each nfet in N2 (1.18 to 1.60) and each pfet in P2. The D, SI and seb gates keep 0.31, 0.40 and 0.445 um from the inverters' contacts, clear of the inverter diffusion, and the poly contacts of SI and seb beside P2 keep the 0.235 um of licon.9 from its P diffusion.

Its HVTP is the core's outline above with xs = 6.67 um, and its mux lies wholly in the left rectangle.
