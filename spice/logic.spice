.subckt logic CLK RST_N PARK TRIM_MODE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM_WE TRIM_ADDR4
+ TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_DATA5 TRIM_DATA4 TRIM_DATA3 TRIM_DATA2 TRIM_DATA1
+ TRIM_DATA0 UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18 UP19 UP20
+ UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35 UP36 UP37 UP38 UP39 UP40 UP41 DN0
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17 DN18 DN19 DN20 DN21 DN22 DN23
+ DN24 DN25 DN26 DN27 DN28 DN29 DN30 DN31 DN32 DN33 DN34 DN35 DN36 DN37 DN38 DN39 DN40 DN41 LSB_RST RF_OFF CF_RST VDD VSS

* BRIDGES AND REGISTER STAGE
ain [ CLK RST_N PARK TRIM_MODE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM_WE TRIM_ADDR4
+ TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_DATA5 TRIM_DATA4 TRIM_DATA3 TRIM_DATA2 TRIM_DATA1
+ TRIM_DATA0
+ ] [ d_clk d_rst_n d_park d_trim_mode d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_trim_we d_trim_addr4 d_trim_addr3 d_trim_addr2 d_trim_addr1 d_trim_addr0 d_trim_data5 d_trim_data4
+ d_trim_data3 d_trim_data2 d_trim_data1 d_trim_data0
+ ] in_bridge
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

actrl [ d_clk d_rst_n d_park d_trim_mode d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_trim_we d_trim_addr4 d_trim_addr3 d_trim_addr2 d_trim_addr1 d_trim_addr0 d_trim_data5 d_trim_data4
+ d_trim_data3 d_trim_data2 d_trim_data1 d_trim_data0
+ ] [ q_up30 q_up29 q_up28 q_up27 q_up26 q_up25 q_up24 q_up23 q_up22 q_up21 q_up20 q_up19 q_up18 q_up17 q_up16
+ q_up15 q_up14 q_up13 q_up12 q_up11 q_up10 q_up9 q_up8 q_up7 q_up6 q_up5 q_up4 q_up3 q_up2 q_up1 q_up0 q_dn30
+ q_dn29 q_dn28 q_dn27 q_dn26 q_dn25 q_dn24 q_dn23 q_dn22 q_dn21 q_dn20 q_dn19 q_dn18 q_dn17 q_dn16 q_dn15
+ q_dn14 q_dn13 q_dn12 q_dn11 q_dn10 q_dn9 q_dn8 q_dn7 q_dn6 q_dn5 q_dn4 q_dn3 q_dn2 q_dn1 q_dn0 q_rf_off
+ q_cf_rst q_lsb_rst
+ q_dn41 q_dn40 q_dn39 q_dn38 q_dn37 q_dn36 q_dn35 q_dn34 q_dn33 q_dn32 q_dn31 q_up41 q_up40 q_up39 q_up38
+ q_up37 q_up36 q_up35 q_up34 q_up33 q_up32 q_up31
+ ] hebsplit_ctrl
* The cosimulated register has no delay of its own beyond d_cosim's 10 ps.
.model hebsplit_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/hebsplit_ctrl.vvp"] delay=10p

* LAUNCH DELAYS
* Every output leaves after CLK crosses 50% at the run's corner. The benches copy this level into
* the run folder with the include below pointing at one d_buffer model an output, written from
* flow/launch_delays.txt and flow/plate_drivers.txt (benches/launch_delays.py).
* A plate line's model holds the routed arrival at its NAND's input (the clock tree and the flop's
* clock-to-Q with its routed load), less cosim_delay (10 ps in, 10 ps in d_cosim) and half the
* ramp of its bridge (edge_up3), which is the routed slew there. LSB_RST, RF_OFF and CF_RST take
* their whole routed clock-to-output, less bridge_delay: cosim_delay and half of the 100 ps ramp
* out, and their bridges drive the lines directly.
.param cosim_delay=20p
.param bridge_delay=70p
.include $ROOT/flow/launch_delays.txt
alaunch_up0 q_up0 l_up0 launch_up0
alaunch_up1 q_up1 l_up1 launch_up1
alaunch_up2 q_up2 l_up2 launch_up2
alaunch_up3 q_up3 l_up3 launch_up3
alaunch_up4 q_up4 l_up4 launch_up4
alaunch_up5 q_up5 l_up5 launch_up5
alaunch_up6 q_up6 l_up6 launch_up6
alaunch_up7 q_up7 l_up7 launch_up7
alaunch_up8 q_up8 l_up8 launch_up8
alaunch_up9 q_up9 l_up9 launch_up9
alaunch_up10 q_up10 l_up10 launch_up10
alaunch_up11 q_up11 l_up11 launch_up11
alaunch_up12 q_up12 l_up12 launch_up12
alaunch_up13 q_up13 l_up13 launch_up13
alaunch_up14 q_up14 l_up14 launch_up14
alaunch_up15 q_up15 l_up15 launch_up15
alaunch_up16 q_up16 l_up16 launch_up16
alaunch_up17 q_up17 l_up17 launch_up17
alaunch_up18 q_up18 l_up18 launch_up18
alaunch_up19 q_up19 l_up19 launch_up19
alaunch_up20 q_up20 l_up20 launch_up20
alaunch_up21 q_up21 l_up21 launch_up21
alaunch_up22 q_up22 l_up22 launch_up22
alaunch_up23 q_up23 l_up23 launch_up23
alaunch_up24 q_up24 l_up24 launch_up24
alaunch_up25 q_up25 l_up25 launch_up25
alaunch_up26 q_up26 l_up26 launch_up26
alaunch_up27 q_up27 l_up27 launch_up27
alaunch_up28 q_up28 l_up28 launch_up28
alaunch_up29 q_up29 l_up29 launch_up29
alaunch_up30 q_up30 l_up30 launch_up30
alaunch_up31 q_up31 l_up31 launch_up31
alaunch_up32 q_up32 l_up32 launch_up32
alaunch_up33 q_up33 l_up33 launch_up33
alaunch_up34 q_up34 l_up34 launch_up34
alaunch_up35 q_up35 l_up35 launch_up35
alaunch_up36 q_up36 l_up36 launch_up36
alaunch_up37 q_up37 l_up37 launch_up37
alaunch_up38 q_up38 l_up38 launch_up38
alaunch_up39 q_up39 l_up39 launch_up39
alaunch_up40 q_up40 l_up40 launch_up40
alaunch_up41 q_up41 l_up41 launch_up41
alaunch_dn0 q_dn0 l_dn0 launch_dn0
alaunch_dn1 q_dn1 l_dn1 launch_dn1
alaunch_dn2 q_dn2 l_dn2 launch_dn2
alaunch_dn3 q_dn3 l_dn3 launch_dn3
alaunch_dn4 q_dn4 l_dn4 launch_dn4
alaunch_dn5 q_dn5 l_dn5 launch_dn5
alaunch_dn6 q_dn6 l_dn6 launch_dn6
alaunch_dn7 q_dn7 l_dn7 launch_dn7
alaunch_dn8 q_dn8 l_dn8 launch_dn8
alaunch_dn9 q_dn9 l_dn9 launch_dn9
alaunch_dn10 q_dn10 l_dn10 launch_dn10
alaunch_dn11 q_dn11 l_dn11 launch_dn11
alaunch_dn12 q_dn12 l_dn12 launch_dn12
alaunch_dn13 q_dn13 l_dn13 launch_dn13
alaunch_dn14 q_dn14 l_dn14 launch_dn14
alaunch_dn15 q_dn15 l_dn15 launch_dn15
alaunch_dn16 q_dn16 l_dn16 launch_dn16
alaunch_dn17 q_dn17 l_dn17 launch_dn17
alaunch_dn18 q_dn18 l_dn18 launch_dn18
alaunch_dn19 q_dn19 l_dn19 launch_dn19
alaunch_dn20 q_dn20 l_dn20 launch_dn20
alaunch_dn21 q_dn21 l_dn21 launch_dn21
alaunch_dn22 q_dn22 l_dn22 launch_dn22
alaunch_dn23 q_dn23 l_dn23 launch_dn23
alaunch_dn24 q_dn24 l_dn24 launch_dn24
alaunch_dn25 q_dn25 l_dn25 launch_dn25
alaunch_dn26 q_dn26 l_dn26 launch_dn26
alaunch_dn27 q_dn27 l_dn27 launch_dn27
alaunch_dn28 q_dn28 l_dn28 launch_dn28
alaunch_dn29 q_dn29 l_dn29 launch_dn29
alaunch_dn30 q_dn30 l_dn30 launch_dn30
alaunch_dn31 q_dn31 l_dn31 launch_dn31
alaunch_dn32 q_dn32 l_dn32 launch_dn32
alaunch_dn33 q_dn33 l_dn33 launch_dn33
alaunch_dn34 q_dn34 l_dn34 launch_dn34
alaunch_dn35 q_dn35 l_dn35 launch_dn35
alaunch_dn36 q_dn36 l_dn36 launch_dn36
alaunch_dn37 q_dn37 l_dn37 launch_dn37
alaunch_dn38 q_dn38 l_dn38 launch_dn38
alaunch_dn39 q_dn39 l_dn39 launch_dn39
alaunch_dn40 q_dn40 l_dn40 launch_dn40
alaunch_dn41 q_dn41 l_dn41 launch_dn41
alaunch_lsb_rst q_lsb_rst l_lsb_rst launch_lsb_rst
alaunch_rf_off q_rf_off l_rf_off launch_rf_off
alaunch_cf_rst q_cf_rst l_cf_rst launch_cf_rst

* PLATE DRIVERS
* Each UP and DN line leaves its flop through a NAND2, its other input tied high, and an inverter,
* as transistors on the macro's supplies (spice/plate_drivers.spice), sized per line as in
* flow/plates.tcl: LSB bit 3 nand2_1 and inv_4, LSB bit 4 nand2_4 and inv_16, every other line
* nand2_8 and inv_16. Each line carries its routed wires as lumped capacitance: inner_up3 between
* the NAND and the inverter, wire_up3 from the inverter to the pin. The wire across the array to
* the refsw3 inputs is in each refsw3 (10 fF an input).
aedge_up0 [ l_up0 ] [ a_up0 ] edge_up0
xnand_up0 a_up0 VDD VSS VDD n_up0 plate_nand2_8
xinv_up0 n_up0 VSS VDD UP0 plate_inv_16
cinner_up0 n_up0 VSS {inner_up0}
cwire_up0 UP0 VSS {wire_up0}
aedge_up1 [ l_up1 ] [ a_up1 ] edge_up1
xnand_up1 a_up1 VDD VSS VDD n_up1 plate_nand2_8
xinv_up1 n_up1 VSS VDD UP1 plate_inv_16
cinner_up1 n_up1 VSS {inner_up1}
cwire_up1 UP1 VSS {wire_up1}
aedge_up2 [ l_up2 ] [ a_up2 ] edge_up2
xnand_up2 a_up2 VDD VSS VDD n_up2 plate_nand2_8
xinv_up2 n_up2 VSS VDD UP2 plate_inv_16
cinner_up2 n_up2 VSS {inner_up2}
cwire_up2 UP2 VSS {wire_up2}
aedge_up3 [ l_up3 ] [ a_up3 ] edge_up3
xnand_up3 a_up3 VDD VSS VDD n_up3 plate_nand2_8
xinv_up3 n_up3 VSS VDD UP3 plate_inv_16
cinner_up3 n_up3 VSS {inner_up3}
cwire_up3 UP3 VSS {wire_up3}
aedge_up4 [ l_up4 ] [ a_up4 ] edge_up4
xnand_up4 a_up4 VDD VSS VDD n_up4 plate_nand2_8
xinv_up4 n_up4 VSS VDD UP4 plate_inv_16
cinner_up4 n_up4 VSS {inner_up4}
cwire_up4 UP4 VSS {wire_up4}
aedge_up5 [ l_up5 ] [ a_up5 ] edge_up5
xnand_up5 a_up5 VDD VSS VDD n_up5 plate_nand2_8
xinv_up5 n_up5 VSS VDD UP5 plate_inv_16
cinner_up5 n_up5 VSS {inner_up5}
cwire_up5 UP5 VSS {wire_up5}
aedge_up6 [ l_up6 ] [ a_up6 ] edge_up6
xnand_up6 a_up6 VDD VSS VDD n_up6 plate_nand2_8
xinv_up6 n_up6 VSS VDD UP6 plate_inv_16
cinner_up6 n_up6 VSS {inner_up6}
cwire_up6 UP6 VSS {wire_up6}
aedge_up7 [ l_up7 ] [ a_up7 ] edge_up7
xnand_up7 a_up7 VDD VSS VDD n_up7 plate_nand2_8
xinv_up7 n_up7 VSS VDD UP7 plate_inv_16
cinner_up7 n_up7 VSS {inner_up7}
cwire_up7 UP7 VSS {wire_up7}
aedge_up8 [ l_up8 ] [ a_up8 ] edge_up8
xnand_up8 a_up8 VDD VSS VDD n_up8 plate_nand2_8
xinv_up8 n_up8 VSS VDD UP8 plate_inv_16
cinner_up8 n_up8 VSS {inner_up8}
cwire_up8 UP8 VSS {wire_up8}
aedge_up9 [ l_up9 ] [ a_up9 ] edge_up9
xnand_up9 a_up9 VDD VSS VDD n_up9 plate_nand2_8
xinv_up9 n_up9 VSS VDD UP9 plate_inv_16
cinner_up9 n_up9 VSS {inner_up9}
cwire_up9 UP9 VSS {wire_up9}
aedge_up10 [ l_up10 ] [ a_up10 ] edge_up10
xnand_up10 a_up10 VDD VSS VDD n_up10 plate_nand2_8
xinv_up10 n_up10 VSS VDD UP10 plate_inv_16
cinner_up10 n_up10 VSS {inner_up10}
cwire_up10 UP10 VSS {wire_up10}
aedge_up11 [ l_up11 ] [ a_up11 ] edge_up11
xnand_up11 a_up11 VDD VSS VDD n_up11 plate_nand2_8
xinv_up11 n_up11 VSS VDD UP11 plate_inv_16
cinner_up11 n_up11 VSS {inner_up11}
cwire_up11 UP11 VSS {wire_up11}
aedge_up12 [ l_up12 ] [ a_up12 ] edge_up12
xnand_up12 a_up12 VDD VSS VDD n_up12 plate_nand2_8
xinv_up12 n_up12 VSS VDD UP12 plate_inv_16
cinner_up12 n_up12 VSS {inner_up12}
cwire_up12 UP12 VSS {wire_up12}
aedge_up13 [ l_up13 ] [ a_up13 ] edge_up13
xnand_up13 a_up13 VDD VSS VDD n_up13 plate_nand2_8
xinv_up13 n_up13 VSS VDD UP13 plate_inv_16
cinner_up13 n_up13 VSS {inner_up13}
cwire_up13 UP13 VSS {wire_up13}
aedge_up14 [ l_up14 ] [ a_up14 ] edge_up14
xnand_up14 a_up14 VDD VSS VDD n_up14 plate_nand2_8
xinv_up14 n_up14 VSS VDD UP14 plate_inv_16
cinner_up14 n_up14 VSS {inner_up14}
cwire_up14 UP14 VSS {wire_up14}
aedge_up15 [ l_up15 ] [ a_up15 ] edge_up15
xnand_up15 a_up15 VDD VSS VDD n_up15 plate_nand2_8
xinv_up15 n_up15 VSS VDD UP15 plate_inv_16
cinner_up15 n_up15 VSS {inner_up15}
cwire_up15 UP15 VSS {wire_up15}
aedge_up16 [ l_up16 ] [ a_up16 ] edge_up16
xnand_up16 a_up16 VDD VSS VDD n_up16 plate_nand2_8
xinv_up16 n_up16 VSS VDD UP16 plate_inv_16
cinner_up16 n_up16 VSS {inner_up16}
cwire_up16 UP16 VSS {wire_up16}
aedge_up17 [ l_up17 ] [ a_up17 ] edge_up17
xnand_up17 a_up17 VDD VSS VDD n_up17 plate_nand2_8
xinv_up17 n_up17 VSS VDD UP17 plate_inv_16
cinner_up17 n_up17 VSS {inner_up17}
cwire_up17 UP17 VSS {wire_up17}
aedge_up18 [ l_up18 ] [ a_up18 ] edge_up18
xnand_up18 a_up18 VDD VSS VDD n_up18 plate_nand2_8
xinv_up18 n_up18 VSS VDD UP18 plate_inv_16
cinner_up18 n_up18 VSS {inner_up18}
cwire_up18 UP18 VSS {wire_up18}
aedge_up19 [ l_up19 ] [ a_up19 ] edge_up19
xnand_up19 a_up19 VDD VSS VDD n_up19 plate_nand2_8
xinv_up19 n_up19 VSS VDD UP19 plate_inv_16
cinner_up19 n_up19 VSS {inner_up19}
cwire_up19 UP19 VSS {wire_up19}
aedge_up20 [ l_up20 ] [ a_up20 ] edge_up20
xnand_up20 a_up20 VDD VSS VDD n_up20 plate_nand2_8
xinv_up20 n_up20 VSS VDD UP20 plate_inv_16
cinner_up20 n_up20 VSS {inner_up20}
cwire_up20 UP20 VSS {wire_up20}
aedge_up21 [ l_up21 ] [ a_up21 ] edge_up21
xnand_up21 a_up21 VDD VSS VDD n_up21 plate_nand2_8
xinv_up21 n_up21 VSS VDD UP21 plate_inv_16
cinner_up21 n_up21 VSS {inner_up21}
cwire_up21 UP21 VSS {wire_up21}
aedge_up22 [ l_up22 ] [ a_up22 ] edge_up22
xnand_up22 a_up22 VDD VSS VDD n_up22 plate_nand2_8
xinv_up22 n_up22 VSS VDD UP22 plate_inv_16
cinner_up22 n_up22 VSS {inner_up22}
cwire_up22 UP22 VSS {wire_up22}
aedge_up23 [ l_up23 ] [ a_up23 ] edge_up23
xnand_up23 a_up23 VDD VSS VDD n_up23 plate_nand2_8
xinv_up23 n_up23 VSS VDD UP23 plate_inv_16
cinner_up23 n_up23 VSS {inner_up23}
cwire_up23 UP23 VSS {wire_up23}
aedge_up24 [ l_up24 ] [ a_up24 ] edge_up24
xnand_up24 a_up24 VDD VSS VDD n_up24 plate_nand2_8
xinv_up24 n_up24 VSS VDD UP24 plate_inv_16
cinner_up24 n_up24 VSS {inner_up24}
cwire_up24 UP24 VSS {wire_up24}
aedge_up25 [ l_up25 ] [ a_up25 ] edge_up25
xnand_up25 a_up25 VDD VSS VDD n_up25 plate_nand2_8
xinv_up25 n_up25 VSS VDD UP25 plate_inv_16
cinner_up25 n_up25 VSS {inner_up25}
cwire_up25 UP25 VSS {wire_up25}
aedge_up26 [ l_up26 ] [ a_up26 ] edge_up26
xnand_up26 a_up26 VDD VSS VDD n_up26 plate_nand2_8
xinv_up26 n_up26 VSS VDD UP26 plate_inv_16
cinner_up26 n_up26 VSS {inner_up26}
cwire_up26 UP26 VSS {wire_up26}
aedge_up27 [ l_up27 ] [ a_up27 ] edge_up27
xnand_up27 a_up27 VDD VSS VDD n_up27 plate_nand2_8
xinv_up27 n_up27 VSS VDD UP27 plate_inv_16
cinner_up27 n_up27 VSS {inner_up27}
cwire_up27 UP27 VSS {wire_up27}
aedge_up28 [ l_up28 ] [ a_up28 ] edge_up28
xnand_up28 a_up28 VDD VSS VDD n_up28 plate_nand2_8
xinv_up28 n_up28 VSS VDD UP28 plate_inv_16
cinner_up28 n_up28 VSS {inner_up28}
cwire_up28 UP28 VSS {wire_up28}
aedge_up29 [ l_up29 ] [ a_up29 ] edge_up29
xnand_up29 a_up29 VDD VSS VDD n_up29 plate_nand2_8
xinv_up29 n_up29 VSS VDD UP29 plate_inv_16
cinner_up29 n_up29 VSS {inner_up29}
cwire_up29 UP29 VSS {wire_up29}
aedge_up30 [ l_up30 ] [ a_up30 ] edge_up30
xnand_up30 a_up30 VDD VSS VDD n_up30 plate_nand2_8
xinv_up30 n_up30 VSS VDD UP30 plate_inv_16
cinner_up30 n_up30 VSS {inner_up30}
cwire_up30 UP30 VSS {wire_up30}
aedge_up31 [ l_up31 ] [ a_up31 ] edge_up31
xnand_up31 a_up31 VDD VSS VDD n_up31 plate_nand2_8
xinv_up31 n_up31 VSS VDD UP31 plate_inv_16
cinner_up31 n_up31 VSS {inner_up31}
cwire_up31 UP31 VSS {wire_up31}
aedge_up32 [ l_up32 ] [ a_up32 ] edge_up32
xnand_up32 a_up32 VDD VSS VDD n_up32 plate_nand2_8
xinv_up32 n_up32 VSS VDD UP32 plate_inv_16
cinner_up32 n_up32 VSS {inner_up32}
cwire_up32 UP32 VSS {wire_up32}
aedge_up33 [ l_up33 ] [ a_up33 ] edge_up33
xnand_up33 a_up33 VDD VSS VDD n_up33 plate_nand2_8
xinv_up33 n_up33 VSS VDD UP33 plate_inv_16
cinner_up33 n_up33 VSS {inner_up33}
cwire_up33 UP33 VSS {wire_up33}
aedge_up34 [ l_up34 ] [ a_up34 ] edge_up34
xnand_up34 a_up34 VDD VSS VDD n_up34 plate_nand2_1
xinv_up34 n_up34 VSS VDD UP34 plate_inv_4
cinner_up34 n_up34 VSS {inner_up34}
cwire_up34 UP34 VSS {wire_up34}
aedge_up35 [ l_up35 ] [ a_up35 ] edge_up35
xnand_up35 a_up35 VDD VSS VDD n_up35 plate_nand2_4
xinv_up35 n_up35 VSS VDD UP35 plate_inv_16
cinner_up35 n_up35 VSS {inner_up35}
cwire_up35 UP35 VSS {wire_up35}
aedge_up36 [ l_up36 ] [ a_up36 ] edge_up36
xnand_up36 a_up36 VDD VSS VDD n_up36 plate_nand2_8
xinv_up36 n_up36 VSS VDD UP36 plate_inv_16
cinner_up36 n_up36 VSS {inner_up36}
cwire_up36 UP36 VSS {wire_up36}
aedge_up37 [ l_up37 ] [ a_up37 ] edge_up37
xnand_up37 a_up37 VDD VSS VDD n_up37 plate_nand2_8
xinv_up37 n_up37 VSS VDD UP37 plate_inv_16
cinner_up37 n_up37 VSS {inner_up37}
cwire_up37 UP37 VSS {wire_up37}
aedge_up38 [ l_up38 ] [ a_up38 ] edge_up38
xnand_up38 a_up38 VDD VSS VDD n_up38 plate_nand2_8
xinv_up38 n_up38 VSS VDD UP38 plate_inv_16
cinner_up38 n_up38 VSS {inner_up38}
cwire_up38 UP38 VSS {wire_up38}
aedge_up39 [ l_up39 ] [ a_up39 ] edge_up39
xnand_up39 a_up39 VDD VSS VDD n_up39 plate_nand2_8
xinv_up39 n_up39 VSS VDD UP39 plate_inv_16
cinner_up39 n_up39 VSS {inner_up39}
cwire_up39 UP39 VSS {wire_up39}
aedge_up40 [ l_up40 ] [ a_up40 ] edge_up40
xnand_up40 a_up40 VDD VSS VDD n_up40 plate_nand2_8
xinv_up40 n_up40 VSS VDD UP40 plate_inv_16
cinner_up40 n_up40 VSS {inner_up40}
cwire_up40 UP40 VSS {wire_up40}
aedge_up41 [ l_up41 ] [ a_up41 ] edge_up41
xnand_up41 a_up41 VDD VSS VDD n_up41 plate_nand2_8
xinv_up41 n_up41 VSS VDD UP41 plate_inv_16
cinner_up41 n_up41 VSS {inner_up41}
cwire_up41 UP41 VSS {wire_up41}
aedge_dn0 [ l_dn0 ] [ a_dn0 ] edge_dn0
xnand_dn0 a_dn0 VDD VSS VDD n_dn0 plate_nand2_8
xinv_dn0 n_dn0 VSS VDD DN0 plate_inv_16
cinner_dn0 n_dn0 VSS {inner_dn0}
cwire_dn0 DN0 VSS {wire_dn0}
aedge_dn1 [ l_dn1 ] [ a_dn1 ] edge_dn1
xnand_dn1 a_dn1 VDD VSS VDD n_dn1 plate_nand2_8
xinv_dn1 n_dn1 VSS VDD DN1 plate_inv_16
cinner_dn1 n_dn1 VSS {inner_dn1}
cwire_dn1 DN1 VSS {wire_dn1}
aedge_dn2 [ l_dn2 ] [ a_dn2 ] edge_dn2
xnand_dn2 a_dn2 VDD VSS VDD n_dn2 plate_nand2_8
xinv_dn2 n_dn2 VSS VDD DN2 plate_inv_16
cinner_dn2 n_dn2 VSS {inner_dn2}
cwire_dn2 DN2 VSS {wire_dn2}
aedge_dn3 [ l_dn3 ] [ a_dn3 ] edge_dn3
xnand_dn3 a_dn3 VDD VSS VDD n_dn3 plate_nand2_8
xinv_dn3 n_dn3 VSS VDD DN3 plate_inv_16
cinner_dn3 n_dn3 VSS {inner_dn3}
cwire_dn3 DN3 VSS {wire_dn3}
aedge_dn4 [ l_dn4 ] [ a_dn4 ] edge_dn4
xnand_dn4 a_dn4 VDD VSS VDD n_dn4 plate_nand2_8
xinv_dn4 n_dn4 VSS VDD DN4 plate_inv_16
cinner_dn4 n_dn4 VSS {inner_dn4}
cwire_dn4 DN4 VSS {wire_dn4}
aedge_dn5 [ l_dn5 ] [ a_dn5 ] edge_dn5
xnand_dn5 a_dn5 VDD VSS VDD n_dn5 plate_nand2_8
xinv_dn5 n_dn5 VSS VDD DN5 plate_inv_16
cinner_dn5 n_dn5 VSS {inner_dn5}
cwire_dn5 DN5 VSS {wire_dn5}
aedge_dn6 [ l_dn6 ] [ a_dn6 ] edge_dn6
xnand_dn6 a_dn6 VDD VSS VDD n_dn6 plate_nand2_8
xinv_dn6 n_dn6 VSS VDD DN6 plate_inv_16
cinner_dn6 n_dn6 VSS {inner_dn6}
cwire_dn6 DN6 VSS {wire_dn6}
aedge_dn7 [ l_dn7 ] [ a_dn7 ] edge_dn7
xnand_dn7 a_dn7 VDD VSS VDD n_dn7 plate_nand2_8
xinv_dn7 n_dn7 VSS VDD DN7 plate_inv_16
cinner_dn7 n_dn7 VSS {inner_dn7}
cwire_dn7 DN7 VSS {wire_dn7}
aedge_dn8 [ l_dn8 ] [ a_dn8 ] edge_dn8
xnand_dn8 a_dn8 VDD VSS VDD n_dn8 plate_nand2_8
xinv_dn8 n_dn8 VSS VDD DN8 plate_inv_16
cinner_dn8 n_dn8 VSS {inner_dn8}
cwire_dn8 DN8 VSS {wire_dn8}
aedge_dn9 [ l_dn9 ] [ a_dn9 ] edge_dn9
xnand_dn9 a_dn9 VDD VSS VDD n_dn9 plate_nand2_8
xinv_dn9 n_dn9 VSS VDD DN9 plate_inv_16
cinner_dn9 n_dn9 VSS {inner_dn9}
cwire_dn9 DN9 VSS {wire_dn9}
aedge_dn10 [ l_dn10 ] [ a_dn10 ] edge_dn10
xnand_dn10 a_dn10 VDD VSS VDD n_dn10 plate_nand2_8
xinv_dn10 n_dn10 VSS VDD DN10 plate_inv_16
cinner_dn10 n_dn10 VSS {inner_dn10}
cwire_dn10 DN10 VSS {wire_dn10}
aedge_dn11 [ l_dn11 ] [ a_dn11 ] edge_dn11
xnand_dn11 a_dn11 VDD VSS VDD n_dn11 plate_nand2_8
xinv_dn11 n_dn11 VSS VDD DN11 plate_inv_16
cinner_dn11 n_dn11 VSS {inner_dn11}
cwire_dn11 DN11 VSS {wire_dn11}
aedge_dn12 [ l_dn12 ] [ a_dn12 ] edge_dn12
xnand_dn12 a_dn12 VDD VSS VDD n_dn12 plate_nand2_8
xinv_dn12 n_dn12 VSS VDD DN12 plate_inv_16
cinner_dn12 n_dn12 VSS {inner_dn12}
cwire_dn12 DN12 VSS {wire_dn12}
aedge_dn13 [ l_dn13 ] [ a_dn13 ] edge_dn13
xnand_dn13 a_dn13 VDD VSS VDD n_dn13 plate_nand2_8
xinv_dn13 n_dn13 VSS VDD DN13 plate_inv_16
cinner_dn13 n_dn13 VSS {inner_dn13}
cwire_dn13 DN13 VSS {wire_dn13}
aedge_dn14 [ l_dn14 ] [ a_dn14 ] edge_dn14
xnand_dn14 a_dn14 VDD VSS VDD n_dn14 plate_nand2_8
xinv_dn14 n_dn14 VSS VDD DN14 plate_inv_16
cinner_dn14 n_dn14 VSS {inner_dn14}
cwire_dn14 DN14 VSS {wire_dn14}
aedge_dn15 [ l_dn15 ] [ a_dn15 ] edge_dn15
xnand_dn15 a_dn15 VDD VSS VDD n_dn15 plate_nand2_8
xinv_dn15 n_dn15 VSS VDD DN15 plate_inv_16
cinner_dn15 n_dn15 VSS {inner_dn15}
cwire_dn15 DN15 VSS {wire_dn15}
aedge_dn16 [ l_dn16 ] [ a_dn16 ] edge_dn16
xnand_dn16 a_dn16 VDD VSS VDD n_dn16 plate_nand2_8
xinv_dn16 n_dn16 VSS VDD DN16 plate_inv_16
cinner_dn16 n_dn16 VSS {inner_dn16}
cwire_dn16 DN16 VSS {wire_dn16}
aedge_dn17 [ l_dn17 ] [ a_dn17 ] edge_dn17
xnand_dn17 a_dn17 VDD VSS VDD n_dn17 plate_nand2_8
xinv_dn17 n_dn17 VSS VDD DN17 plate_inv_16
cinner_dn17 n_dn17 VSS {inner_dn17}
cwire_dn17 DN17 VSS {wire_dn17}
aedge_dn18 [ l_dn18 ] [ a_dn18 ] edge_dn18
xnand_dn18 a_dn18 VDD VSS VDD n_dn18 plate_nand2_8
xinv_dn18 n_dn18 VSS VDD DN18 plate_inv_16
cinner_dn18 n_dn18 VSS {inner_dn18}
cwire_dn18 DN18 VSS {wire_dn18}
aedge_dn19 [ l_dn19 ] [ a_dn19 ] edge_dn19
xnand_dn19 a_dn19 VDD VSS VDD n_dn19 plate_nand2_8
xinv_dn19 n_dn19 VSS VDD DN19 plate_inv_16
cinner_dn19 n_dn19 VSS {inner_dn19}
cwire_dn19 DN19 VSS {wire_dn19}
aedge_dn20 [ l_dn20 ] [ a_dn20 ] edge_dn20
xnand_dn20 a_dn20 VDD VSS VDD n_dn20 plate_nand2_8
xinv_dn20 n_dn20 VSS VDD DN20 plate_inv_16
cinner_dn20 n_dn20 VSS {inner_dn20}
cwire_dn20 DN20 VSS {wire_dn20}
aedge_dn21 [ l_dn21 ] [ a_dn21 ] edge_dn21
xnand_dn21 a_dn21 VDD VSS VDD n_dn21 plate_nand2_8
xinv_dn21 n_dn21 VSS VDD DN21 plate_inv_16
cinner_dn21 n_dn21 VSS {inner_dn21}
cwire_dn21 DN21 VSS {wire_dn21}
aedge_dn22 [ l_dn22 ] [ a_dn22 ] edge_dn22
xnand_dn22 a_dn22 VDD VSS VDD n_dn22 plate_nand2_8
xinv_dn22 n_dn22 VSS VDD DN22 plate_inv_16
cinner_dn22 n_dn22 VSS {inner_dn22}
cwire_dn22 DN22 VSS {wire_dn22}
aedge_dn23 [ l_dn23 ] [ a_dn23 ] edge_dn23
xnand_dn23 a_dn23 VDD VSS VDD n_dn23 plate_nand2_8
xinv_dn23 n_dn23 VSS VDD DN23 plate_inv_16
cinner_dn23 n_dn23 VSS {inner_dn23}
cwire_dn23 DN23 VSS {wire_dn23}
aedge_dn24 [ l_dn24 ] [ a_dn24 ] edge_dn24
xnand_dn24 a_dn24 VDD VSS VDD n_dn24 plate_nand2_8
xinv_dn24 n_dn24 VSS VDD DN24 plate_inv_16
cinner_dn24 n_dn24 VSS {inner_dn24}
cwire_dn24 DN24 VSS {wire_dn24}
aedge_dn25 [ l_dn25 ] [ a_dn25 ] edge_dn25
xnand_dn25 a_dn25 VDD VSS VDD n_dn25 plate_nand2_8
xinv_dn25 n_dn25 VSS VDD DN25 plate_inv_16
cinner_dn25 n_dn25 VSS {inner_dn25}
cwire_dn25 DN25 VSS {wire_dn25}
aedge_dn26 [ l_dn26 ] [ a_dn26 ] edge_dn26
xnand_dn26 a_dn26 VDD VSS VDD n_dn26 plate_nand2_8
xinv_dn26 n_dn26 VSS VDD DN26 plate_inv_16
cinner_dn26 n_dn26 VSS {inner_dn26}
cwire_dn26 DN26 VSS {wire_dn26}
aedge_dn27 [ l_dn27 ] [ a_dn27 ] edge_dn27
xnand_dn27 a_dn27 VDD VSS VDD n_dn27 plate_nand2_8
xinv_dn27 n_dn27 VSS VDD DN27 plate_inv_16
cinner_dn27 n_dn27 VSS {inner_dn27}
cwire_dn27 DN27 VSS {wire_dn27}
aedge_dn28 [ l_dn28 ] [ a_dn28 ] edge_dn28
xnand_dn28 a_dn28 VDD VSS VDD n_dn28 plate_nand2_8
xinv_dn28 n_dn28 VSS VDD DN28 plate_inv_16
cinner_dn28 n_dn28 VSS {inner_dn28}
cwire_dn28 DN28 VSS {wire_dn28}
aedge_dn29 [ l_dn29 ] [ a_dn29 ] edge_dn29
xnand_dn29 a_dn29 VDD VSS VDD n_dn29 plate_nand2_8
xinv_dn29 n_dn29 VSS VDD DN29 plate_inv_16
cinner_dn29 n_dn29 VSS {inner_dn29}
cwire_dn29 DN29 VSS {wire_dn29}
aedge_dn30 [ l_dn30 ] [ a_dn30 ] edge_dn30
xnand_dn30 a_dn30 VDD VSS VDD n_dn30 plate_nand2_8
xinv_dn30 n_dn30 VSS VDD DN30 plate_inv_16
cinner_dn30 n_dn30 VSS {inner_dn30}
cwire_dn30 DN30 VSS {wire_dn30}
aedge_dn31 [ l_dn31 ] [ a_dn31 ] edge_dn31
xnand_dn31 a_dn31 VDD VSS VDD n_dn31 plate_nand2_8
xinv_dn31 n_dn31 VSS VDD DN31 plate_inv_16
cinner_dn31 n_dn31 VSS {inner_dn31}
cwire_dn31 DN31 VSS {wire_dn31}
aedge_dn32 [ l_dn32 ] [ a_dn32 ] edge_dn32
xnand_dn32 a_dn32 VDD VSS VDD n_dn32 plate_nand2_8
xinv_dn32 n_dn32 VSS VDD DN32 plate_inv_16
cinner_dn32 n_dn32 VSS {inner_dn32}
cwire_dn32 DN32 VSS {wire_dn32}
aedge_dn33 [ l_dn33 ] [ a_dn33 ] edge_dn33
xnand_dn33 a_dn33 VDD VSS VDD n_dn33 plate_nand2_8
xinv_dn33 n_dn33 VSS VDD DN33 plate_inv_16
cinner_dn33 n_dn33 VSS {inner_dn33}
cwire_dn33 DN33 VSS {wire_dn33}
aedge_dn34 [ l_dn34 ] [ a_dn34 ] edge_dn34
xnand_dn34 a_dn34 VDD VSS VDD n_dn34 plate_nand2_1
xinv_dn34 n_dn34 VSS VDD DN34 plate_inv_4
cinner_dn34 n_dn34 VSS {inner_dn34}
cwire_dn34 DN34 VSS {wire_dn34}
aedge_dn35 [ l_dn35 ] [ a_dn35 ] edge_dn35
xnand_dn35 a_dn35 VDD VSS VDD n_dn35 plate_nand2_4
xinv_dn35 n_dn35 VSS VDD DN35 plate_inv_16
cinner_dn35 n_dn35 VSS {inner_dn35}
cwire_dn35 DN35 VSS {wire_dn35}
aedge_dn36 [ l_dn36 ] [ a_dn36 ] edge_dn36
xnand_dn36 a_dn36 VDD VSS VDD n_dn36 plate_nand2_8
xinv_dn36 n_dn36 VSS VDD DN36 plate_inv_16
cinner_dn36 n_dn36 VSS {inner_dn36}
cwire_dn36 DN36 VSS {wire_dn36}
aedge_dn37 [ l_dn37 ] [ a_dn37 ] edge_dn37
xnand_dn37 a_dn37 VDD VSS VDD n_dn37 plate_nand2_8
xinv_dn37 n_dn37 VSS VDD DN37 plate_inv_16
cinner_dn37 n_dn37 VSS {inner_dn37}
cwire_dn37 DN37 VSS {wire_dn37}
aedge_dn38 [ l_dn38 ] [ a_dn38 ] edge_dn38
xnand_dn38 a_dn38 VDD VSS VDD n_dn38 plate_nand2_8
xinv_dn38 n_dn38 VSS VDD DN38 plate_inv_16
cinner_dn38 n_dn38 VSS {inner_dn38}
cwire_dn38 DN38 VSS {wire_dn38}
aedge_dn39 [ l_dn39 ] [ a_dn39 ] edge_dn39
xnand_dn39 a_dn39 VDD VSS VDD n_dn39 plate_nand2_8
xinv_dn39 n_dn39 VSS VDD DN39 plate_inv_16
cinner_dn39 n_dn39 VSS {inner_dn39}
cwire_dn39 DN39 VSS {wire_dn39}
aedge_dn40 [ l_dn40 ] [ a_dn40 ] edge_dn40
xnand_dn40 a_dn40 VDD VSS VDD n_dn40 plate_nand2_8
xinv_dn40 n_dn40 VSS VDD DN40 plate_inv_16
cinner_dn40 n_dn40 VSS {inner_dn40}
cwire_dn40 DN40 VSS {wire_dn40}
aedge_dn41 [ l_dn41 ] [ a_dn41 ] edge_dn41
xnand_dn41 a_dn41 VDD VSS VDD n_dn41 plate_nand2_8
xinv_dn41 n_dn41 VSS VDD DN41 plate_inv_16
cinner_dn41 n_dn41 VSS {inner_dn41}
cwire_dn41 DN41 VSS {wire_dn41}

aout [ l_lsb_rst l_rf_off l_cf_rst ] [ LSB_RST RF_OFF CF_RST ] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.ends logic
