* PLATE DRIVERS
* The routed controller's output cells on the 84 UP and DN lines (flow/plates.tcl): each line's
* flop drives a NAND2, whose other input is tied high, and the NAND an inverter. Each cell is the
* kit's own schematic (sky130_fd_sc_hd.spice) with its identical parallel fingers merged into one
* device: same W, L and model, m= the count of fingers. mult= the same count gives the merged
* device the mismatch of its fingers together rather than that of one. As in the kit's netlist
* the devices carry no diffusion areas; the cells' layout parasitics are not modelled.
* The bodies sit on the supplies, as the cells' VNB and VPB do through the taps.

* NAND2: two pull-ups in parallel, two pull-downs in series with A at the output (net a_27_47#
* of the kit's cell is mid).
.subckt plate_nand2_1 A B VGND VPWR Y
xpa Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=1 m=1
xpb Y B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=1 m=1
xna Y A mid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=1 m=1
xnb mid B VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=1 m=1
.ends plate_nand2_1

.subckt plate_nand2_4 A B VGND VPWR Y
xpa Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=4 m=4
xpb Y B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=4 m=4
xna Y A mid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=4 m=4
xnb mid B VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=4 m=4
.ends plate_nand2_4

.subckt plate_nand2_8 A B VGND VPWR Y
xpa Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=8 m=8
xpb Y B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=8 m=8
xna Y A mid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=8 m=8
xnb mid B VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=8 m=8
.ends plate_nand2_8

* INVERTER: one pull-up and one pull-down
.subckt plate_inv_4 A VGND VPWR Y
xp Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=4 m=4
xn Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=4 m=4
.ends plate_inv_4

.subckt plate_inv_16 A VGND VPWR Y
xp Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=16 m=16
xn Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=16 m=16
.ends plate_inv_16
