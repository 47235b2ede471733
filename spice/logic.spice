.subckt logic CLK RST_N PARK TRIM_MODE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM_WE TRIM_ADDR4
+ TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_DATA5 TRIM_DATA4 TRIM_DATA3 TRIM_DATA2 TRIM_DATA1
+ TRIM_DATA0 UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18 UP19 UP20
+ UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35 UP36 UP37 UP38 UP39 UP40 UP41 DN0
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17 DN18 DN19 DN20 DN21 DN22 DN23
+ DN24 DN25 DN26 DN27 DN28 DN29 DN30 DN31 DN32 DN33 DN34 DN35 DN36 DN37 DN38 DN39 DN40 DN41 LSB_RST RF_OFF CF_RST VDD VSS

* CLOCK INPUT
xclk CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__clkbuf_2 ; squares the 200 ps bench edge before the bridge
cclk clk_buf VSS 5f ; wire estimate

* BRIDGES AND REGISTER STAGE
ain [ clk_buf RST_N PARK TRIM_MODE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM_WE TRIM_ADDR4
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
* The cosimulated register has no transistors, so its clock-to-output is set here as that of
* sky130_fd_sc_hd__dfrtp_1 at typical. It does not follow the corner.
.model hebsplit_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/hebsplit_ctrl.vvp"] delay=350p

aout [ q_up0 q_up1 q_up2 q_up3 q_up4 q_up5 q_up6 q_up7 q_up8 q_up9 q_up10 q_up11 q_up12 q_up13 q_up14 q_up15
+ q_up16 q_up17 q_up18 q_up19 q_up20 q_up21 q_up22 q_up23 q_up24 q_up25 q_up26 q_up27 q_up28 q_up29 q_up30
+ q_up31 q_up32 q_up33 q_up34 q_up35 q_up36 q_up37 q_up38 q_up39 q_up40 q_up41 q_dn0 q_dn1 q_dn2 q_dn3 q_dn4
+ q_dn5 q_dn6 q_dn7 q_dn8 q_dn9 q_dn10 q_dn11 q_dn12 q_dn13 q_dn14 q_dn15 q_dn16 q_dn17 q_dn18 q_dn19 q_dn20
+ q_dn21 q_dn22 q_dn23 q_dn24 q_dn25 q_dn26 q_dn27 q_dn28 q_dn29 q_dn30 q_dn31 q_dn32 q_dn33 q_dn34 q_dn35
+ q_dn36 q_dn37 q_dn38 q_dn39 q_dn40 q_dn41 q_lsb_rst q_rf_off q_cf_rst
+ ] [ a_up0 a_up1 a_up2 a_up3 a_up4 a_up5 a_up6 a_up7 a_up8 a_up9 a_up10 a_up11 a_up12 a_up13 a_up14 a_up15
+ a_up16 a_up17 a_up18 a_up19 a_up20 a_up21 a_up22 a_up23 a_up24 a_up25 a_up26 a_up27 a_up28 a_up29 a_up30
+ a_up31 a_up32 a_up33 a_up34 a_up35 a_up36 a_up37 a_up38 a_up39 a_up40 a_up41 a_dn0 a_dn1 a_dn2 a_dn3 a_dn4
+ a_dn5 a_dn6 a_dn7 a_dn8 a_dn9 a_dn10 a_dn11 a_dn12 a_dn13 a_dn14 a_dn15 a_dn16 a_dn17 a_dn18 a_dn19 a_dn20
+ a_dn21 a_dn22 a_dn23 a_dn24 a_dn25 a_dn26 a_dn27 a_dn28 a_dn29 a_dn30 a_dn31 a_dn32 a_dn33 a_dn34 a_dn35
+ a_dn36 a_dn37 a_dn38 a_dn39 a_dn40 a_dn41 a_lsb_rst a_rf_off a_cf_rst
+ ] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* PLATE DRIVERS
* Each line drives the UP or DN input of two refsw3 cells (P and N side) of size S, so the
* buffer follows S (buf_1 to S = 1, buf_2 for S = 2 and 4, then buf_S/2) to keep the launch equal on every plate.
xup0 a_up0 VSS VSS VDD VDD UP0 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup1 a_up1 VSS VSS VDD VDD UP1 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup2 a_up2 VSS VSS VDD VDD UP2 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup3 a_up3 VSS VSS VDD VDD UP3 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup4 a_up4 VSS VSS VDD VDD UP4 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup5 a_up5 VSS VSS VDD VDD UP5 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup6 a_up6 VSS VSS VDD VDD UP6 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup7 a_up7 VSS VSS VDD VDD UP7 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup8 a_up8 VSS VSS VDD VDD UP8 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup9 a_up9 VSS VSS VDD VDD UP9 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup10 a_up10 VSS VSS VDD VDD UP10 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup11 a_up11 VSS VSS VDD VDD UP11 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup12 a_up12 VSS VSS VDD VDD UP12 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup13 a_up13 VSS VSS VDD VDD UP13 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup14 a_up14 VSS VSS VDD VDD UP14 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup15 a_up15 VSS VSS VDD VDD UP15 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup16 a_up16 VSS VSS VDD VDD UP16 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup17 a_up17 VSS VSS VDD VDD UP17 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup18 a_up18 VSS VSS VDD VDD UP18 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup19 a_up19 VSS VSS VDD VDD UP19 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup20 a_up20 VSS VSS VDD VDD UP20 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup21 a_up21 VSS VSS VDD VDD UP21 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup22 a_up22 VSS VSS VDD VDD UP22 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup23 a_up23 VSS VSS VDD VDD UP23 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup24 a_up24 VSS VSS VDD VDD UP24 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup25 a_up25 VSS VSS VDD VDD UP25 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup26 a_up26 VSS VSS VDD VDD UP26 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup27 a_up27 VSS VSS VDD VDD UP27 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup28 a_up28 VSS VSS VDD VDD UP28 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup29 a_up29 VSS VSS VDD VDD UP29 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup30 a_up30 VSS VSS VDD VDD UP30 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xup31 a_up31 VSS VSS VDD VDD UP31 sky130_fd_sc_hd__buf_1 ; LSB bit 0, S = 1
xup32 a_up32 VSS VSS VDD VDD UP32 sky130_fd_sc_hd__buf_2 ; LSB bit 1, S = 2
xup33 a_up33 VSS VSS VDD VDD UP33 sky130_fd_sc_hd__buf_2 ; LSB bit 2, S = 4
xup34 a_up34 VSS VSS VDD VDD UP34 sky130_fd_sc_hd__buf_4 ; LSB bit 3, S = 8
xup35 a_up35 VSS VSS VDD VDD UP35 sky130_fd_sc_hd__buf_8 ; LSB bit 4, S = 16
xup36 a_up36 VSS VSS VDD VDD UP36 sky130_fd_sc_hd__buf_1 ; trim bit 0, S = 0.125
xup37 a_up37 VSS VSS VDD VDD UP37 sky130_fd_sc_hd__buf_1 ; trim bit 1, S = 0.25
xup38 a_up38 VSS VSS VDD VDD UP38 sky130_fd_sc_hd__buf_1 ; trim bit 2, S = 0.5
xup39 a_up39 VSS VSS VDD VDD UP39 sky130_fd_sc_hd__buf_1 ; trim bit 3, S = 1
xup40 a_up40 VSS VSS VDD VDD UP40 sky130_fd_sc_hd__buf_2 ; trim bit 4, S = 2
xup41 a_up41 VSS VSS VDD VDD UP41 sky130_fd_sc_hd__buf_2 ; trim bit 5, S = 4

xdn0 a_dn0 VSS VSS VDD VDD DN0 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn1 a_dn1 VSS VSS VDD VDD DN1 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn2 a_dn2 VSS VSS VDD VDD DN2 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn3 a_dn3 VSS VSS VDD VDD DN3 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn4 a_dn4 VSS VSS VDD VDD DN4 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn5 a_dn5 VSS VSS VDD VDD DN5 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn6 a_dn6 VSS VSS VDD VDD DN6 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn7 a_dn7 VSS VSS VDD VDD DN7 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn8 a_dn8 VSS VSS VDD VDD DN8 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn9 a_dn9 VSS VSS VDD VDD DN9 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn10 a_dn10 VSS VSS VDD VDD DN10 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn11 a_dn11 VSS VSS VDD VDD DN11 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn12 a_dn12 VSS VSS VDD VDD DN12 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn13 a_dn13 VSS VSS VDD VDD DN13 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn14 a_dn14 VSS VSS VDD VDD DN14 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn15 a_dn15 VSS VSS VDD VDD DN15 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn16 a_dn16 VSS VSS VDD VDD DN16 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn17 a_dn17 VSS VSS VDD VDD DN17 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn18 a_dn18 VSS VSS VDD VDD DN18 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn19 a_dn19 VSS VSS VDD VDD DN19 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn20 a_dn20 VSS VSS VDD VDD DN20 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn21 a_dn21 VSS VSS VDD VDD DN21 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn22 a_dn22 VSS VSS VDD VDD DN22 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn23 a_dn23 VSS VSS VDD VDD DN23 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn24 a_dn24 VSS VSS VDD VDD DN24 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn25 a_dn25 VSS VSS VDD VDD DN25 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn26 a_dn26 VSS VSS VDD VDD DN26 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn27 a_dn27 VSS VSS VDD VDD DN27 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn28 a_dn28 VSS VSS VDD VDD DN28 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn29 a_dn29 VSS VSS VDD VDD DN29 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn30 a_dn30 VSS VSS VDD VDD DN30 sky130_fd_sc_hd__buf_1 ; MSB unit, S = 1
xdn31 a_dn31 VSS VSS VDD VDD DN31 sky130_fd_sc_hd__buf_1 ; LSB bit 0, S = 1
xdn32 a_dn32 VSS VSS VDD VDD DN32 sky130_fd_sc_hd__buf_2 ; LSB bit 1, S = 2
xdn33 a_dn33 VSS VSS VDD VDD DN33 sky130_fd_sc_hd__buf_2 ; LSB bit 2, S = 4
xdn34 a_dn34 VSS VSS VDD VDD DN34 sky130_fd_sc_hd__buf_4 ; LSB bit 3, S = 8
xdn35 a_dn35 VSS VSS VDD VDD DN35 sky130_fd_sc_hd__buf_8 ; LSB bit 4, S = 16
xdn36 a_dn36 VSS VSS VDD VDD DN36 sky130_fd_sc_hd__buf_1 ; trim bit 0, S = 0.125
xdn37 a_dn37 VSS VSS VDD VDD DN37 sky130_fd_sc_hd__buf_1 ; trim bit 1, S = 0.25
xdn38 a_dn38 VSS VSS VDD VDD DN38 sky130_fd_sc_hd__buf_1 ; trim bit 2, S = 0.5
xdn39 a_dn39 VSS VSS VDD VDD DN39 sky130_fd_sc_hd__buf_1 ; trim bit 3, S = 1
xdn40 a_dn40 VSS VSS VDD VDD DN40 sky130_fd_sc_hd__buf_2 ; trim bit 4, S = 2
xdn41 a_dn41 VSS VSS VDD VDD DN41 sky130_fd_sc_hd__buf_2 ; trim bit 5, S = 4

xlsb_rst a_lsb_rst VSS VSS VDD VDD LSB_RST sky130_fd_sc_hd__buf_1 ; gates of the lsbrst switches

* TRIM MODE
* RF_OFF is static within a mode and meets about 2.6 pF of switch gate, so its edges are slow.
xrf_off a_rf_off VSS VSS VDD VDD RF_OFF sky130_fd_sc_hd__buf_2 ; both Rf switches
crf_off RF_OFF VSS 20f ; wire estimate to the TIA
xcf_rst a_cf_rst VSS VSS VDD VDD CF_RST sky130_fd_sc_hd__buf_1 ; two 8 um gates and their inverters
ccf_rst CF_RST VSS 20f ; wire estimate to the TIA
.ends logic
