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
* Every output leaves its own routed clock-to-output after CLK crosses 50%, at the run's corner.
* The benches copy this level into the run folder with the include below pointing at one d_buffer
* model an output, written from flow/launch_delays.txt (benches/launch_delays.py). Each model
* takes off bridge_delay: 10 ps in, 10 ps in d_cosim and half of the 100 ps ramp out. The routed
* delays hold the controller's own drivers into the refsw3 gates, so the bridges drive the lines
* directly.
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

aout [ l_up0 l_up1 l_up2 l_up3 l_up4 l_up5 l_up6 l_up7 l_up8 l_up9 l_up10 l_up11 l_up12 l_up13 l_up14 l_up15
+ l_up16 l_up17 l_up18 l_up19 l_up20 l_up21 l_up22 l_up23 l_up24 l_up25 l_up26 l_up27 l_up28 l_up29 l_up30
+ l_up31 l_up32 l_up33 l_up34 l_up35 l_up36 l_up37 l_up38 l_up39 l_up40 l_up41 l_dn0 l_dn1 l_dn2 l_dn3 l_dn4
+ l_dn5 l_dn6 l_dn7 l_dn8 l_dn9 l_dn10 l_dn11 l_dn12 l_dn13 l_dn14 l_dn15 l_dn16 l_dn17 l_dn18 l_dn19 l_dn20
+ l_dn21 l_dn22 l_dn23 l_dn24 l_dn25 l_dn26 l_dn27 l_dn28 l_dn29 l_dn30 l_dn31 l_dn32 l_dn33 l_dn34 l_dn35
+ l_dn36 l_dn37 l_dn38 l_dn39 l_dn40 l_dn41 l_lsb_rst l_rf_off l_cf_rst
+ ] [
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18 UP19 UP20 UP21 UP22
+ UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35 UP36 UP37 UP38 UP39 UP40 UP41 DN0 DN1 DN2
+ DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17 DN18 DN19 DN20 DN21 DN22 DN23 DN24 DN25
+ DN26 DN27 DN28 DN29 DN30 DN31 DN32 DN33 DN34 DN35 DN36 DN37 DN38 DN39 DN40 DN41 LSB_RST RF_OFF CF_RST
+ ] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.ends logic
