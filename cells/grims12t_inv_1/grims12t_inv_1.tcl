# grims12t_inv_1: Y = !A. Three sites; nfet_01v8 W 0.65, pfet_01v8_hvt W 1.00, L 0.15.
# Run from the project root through tech/batch.tcl (make mag).
# Writes cells/grims12t_inv_1/grims12t_inv_1.mag, or $GRIMS_MAG_DIR/grims12t_inv_1.mag.

source tech/draw.tcl
tech unlock *
set ports {A VGND VNB VPB VPWR Y}
set w [grims_begin grims12t_inv_1 3 cells/grims12t_inv_1/grims12t_inv_1.tcl]
grims_wells $w
grims_rails $w

# Gate: one poly finger on the middle site's centre line (x = 0.69).
set gx1 0.615
set gx2 0.765
# nfet, W 0.65: diffusion y 0.45 to 1.10.
grims_rect ndiff 0.35 0.45 1.03 1.10
# pfet, W 1.00: diffusion y 2.30 to 3.30.
grims_rect pdiff 0.35 2.30 1.03 3.30
grims_rect poly $gx1 0.32 $gx2 3.43
grims_rect scnfet $gx1 0.45 $gx2 1.10
grims_rect scpfethvt $gx1 2.30 $gx2 3.30

# Source and drain contacts, two per side on the nfet, three on the pfet.
foreach {y1} {0.51 0.85} {
    grims_rect ndc 0.39 $y1 0.56 [expr {$y1 + 0.17}]
    grims_rect ndc 0.82 $y1 0.99 [expr {$y1 + 0.17}]
}
foreach {y1} {2.38 2.72 3.06} {
    grims_rect pdc 0.39 $y1 0.56 [expr {$y1 + 0.17}]
    grims_rect pdc 0.82 $y1 0.99 [expr {$y1 + 0.17}]
}

# Sources to the rails on li1.
grims_rect locali 0.39 0 0.56 1.10
grims_rect locali 0.39 2.30 0.56 4.08

# Input: poly pad and contact between the diffusions, under the A pin.
grims_rect poly 0.525 1.57 0.855 1.84
grims_rect pc 0.605 1.62 0.775 1.79
grims_rect locali 0.605 1.54 0.775 1.96

# Output: both drains joined on li1 through a bar on the x = 1.15 track.
grims_rect locali 0.82 0.43 1.235 1.10
grims_rect locali 0.82 2.30 1.235 3.38
grims_rect locali 1.065 0.43 1.235 3.38

grims_pin A locali 0.605 1.54 0.775 1.96 [expr {[lsearch $ports A] + 1}] input signal
grims_pin Y locali 1.065 1.10 1.235 2.30 [expr {[lsearch $ports Y] + 1}] output signal
grims_supply_pins $w $ports
grims_save [grims_mag_path grims12t_inv_1] $w
