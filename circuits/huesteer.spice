* huesteer whole circuit
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt huesteer d7 d6 d5 d4 d3 d2 d1 d0 clk rst_n range iref ioutp ioutn vdd vddd vss

* analog core
xcore line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19
+ clk clkd range iref ioutp ioutn vdd vss core

* decoder inputs
ainputs [%vd(clkd vss) %vd(rst_n vss) %vd(d7 vss) %vd(d6 vss) %vd(d5 vss) %vd(d4 vss) %vd(d3 vss) %vd(d2 vss) %vd(d1 vss) %vd(d0 vss)]
+ [clock_event reset_level code7 code6 code5 code4 code3 code2 code1 code0] decoder_input
.model decoder_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* power-on reset edge
* Icarus starts every input at 0 and the operating point settles the logic at time zero, so a
* reset held from the start gives the registers no falling edge. This ramp, seen only by the
* bridge, holds the reset input high for the first 15 ps and then hands it to rst_n.
vpower_on power_on_ramp vss pwl(0 0 10p 0 20p {vddd})
apower_on [%vd(power_on_ramp vss)] [power_on] decoder_input
areset [reset_level ~power_on] reset_event decoder_reset
.model decoder_reset d_or rise_delay=10p fall_delay=10p input_load=1f

* decoder in icarus
* The image path is written with $ROOT so that signoff replaces it by the project root and links
* the image into each run folder, because ngspice lowers the case of a path in sim_args. A deck run
* by hand needs $ROOT replaced by a path in lower case.
adecoder [clock_event reset_event code7 code6 code5 code4 code3 code2 code1 code0]
+ [cell19 cell18 cell17 cell16 cell15 cell14 cell13 cell12 cell11 cell10 cell9 cell8 cell7 cell6 cell5 cell4 cell3 cell2 cell1 cell0]
+ decoder_image
.model decoder_image d_cosim simulation="ivlng" delay=20p sim_args=["$ROOT/build/decoder.vvp"]

* decoder outputs
aoutputs [cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19]
+ [%vd(drive0 vss) %vd(drive1 vss) %vd(drive2 vss) %vd(drive3 vss) %vd(drive4 vss) %vd(drive5 vss) %vd(drive6 vss) %vd(drive7 vss)
+ %vd(drive8 vss) %vd(drive9 vss) %vd(drive10 vss) %vd(drive11 vss) %vd(drive12 vss) %vd(drive13 vss) %vd(drive14 vss) %vd(drive15 vss)
+ %vd(drive16 vss) %vd(drive17 vss) %vd(drive18 vss) %vd(drive19 vss)] decoder_output
.model decoder_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

* line drivers on vddd
xdriver0 line0 drive0 vddd vss sg13g2_buf_2
xdriver1 line1 drive1 vddd vss sg13g2_buf_2
xdriver2 line2 drive2 vddd vss sg13g2_buf_2
xdriver3 line3 drive3 vddd vss sg13g2_buf_2
xdriver4 line4 drive4 vddd vss sg13g2_buf_2
xdriver5 line5 drive5 vddd vss sg13g2_buf_2
xdriver6 line6 drive6 vddd vss sg13g2_buf_2
xdriver7 line7 drive7 vddd vss sg13g2_buf_2
xdriver8 line8 drive8 vddd vss sg13g2_buf_2
xdriver9 line9 drive9 vddd vss sg13g2_buf_2
xdriver10 line10 drive10 vddd vss sg13g2_buf_2
xdriver11 line11 drive11 vddd vss sg13g2_buf_2
xdriver12 line12 drive12 vddd vss sg13g2_buf_2
xdriver13 line13 drive13 vddd vss sg13g2_buf_2
xdriver14 line14 drive14 vddd vss sg13g2_buf_2
xdriver15 line15 drive15 vddd vss sg13g2_buf_2
xdriver16 line16 drive16 vddd vss sg13g2_buf_2
xdriver17 line17 drive17 vddd vss sg13g2_buf_2
xdriver18 line18 drive18 vddd vss sg13g2_buf_2
xdriver19 line19 drive19 vddd vss sg13g2_buf_2
.ends huesteer
