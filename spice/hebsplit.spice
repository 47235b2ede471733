.subckt hebsplit CLK RST_N PARK TRIM_MODE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM_WE
+ TRIM_ADDR4 TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_DATA5 TRIM_DATA4 TRIM_DATA3 TRIM_DATA2
+ TRIM_DATA1 TRIM_DATA0
+ INP INN OUTP OUTN VREFP VCM VREFN VPWR VSS

* LOGIC AND PLATE DRIVERS
xlogic CLK RST_N PARK TRIM_MODE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM_WE TRIM_ADDR4
+ TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_DATA5 TRIM_DATA4 TRIM_DATA3 TRIM_DATA2 TRIM_DATA1
+ TRIM_DATA0
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18 UP19 UP20 UP21
+ UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35 UP36 UP37 UP38 UP39 UP40 UP41
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17 DN18 DN19 DN20 DN21
+ DN22 DN23 DN24 DN25 DN26 DN27 DN28 DN29 DN30 DN31 DN32 DN33 DN34 DN35 DN36 DN37 DN38 DN39 DN40 DN41
+ lsb_rst rf_off cf_rst VPWR VSS logic

* CHARGE REPLICA
xcdac INP INN
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18 UP19 UP20 UP21
+ UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35 UP36 UP37 UP38 UP39 UP40 UP41
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17 DN18 DN19 DN20 DN21
+ DN22 DN23 DN24 DN25 DN26 DN27 DN28 DN29 DN30 DN31 DN32 DN33 DN34 DN35 DN36 DN37 DN38 DN39 DN40 DN41
+ lsb_rst VREFP VCM VREFN VPWR VSS cdac

* BASEBAND TIA
xtia INP INN OUTP OUTN VCM rf_off cf_rst VPWR VSS tia
.ends
