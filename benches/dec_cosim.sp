* polstep_dec as RTL in Icarus (d_cosim), with the ports of the synthesised netlist

.subckt polstep_dec clk pd stage_bits_0 stage_bits_1 stage_bits_2 stage_bits_3 stage_bits_4
+ stage_bits_5 stage_bits_6 stage_bits_7 stage_bits_8 stage_bits_9 stage_bits_10 stage_bits_11
+ flash_bits_0 flash_bits_1 flash_bits_2 code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7
+ ready preset vddd vssd vdds

* input bridges, threshold at half the supply
ain [%vd(clk vssd) %vd(pd vssd)
+ %vd(stage_bits_11 vssd) %vd(stage_bits_10 vssd) %vd(stage_bits_9 vssd) %vd(stage_bits_8 vssd)
+ %vd(stage_bits_7 vssd) %vd(stage_bits_6 vssd) %vd(stage_bits_5 vssd) %vd(stage_bits_4 vssd)
+ %vd(stage_bits_3 vssd) %vd(stage_bits_2 vssd) %vd(stage_bits_1 vssd) %vd(stage_bits_0 vssd)
+ %vd(flash_bits_2 vssd) %vd(flash_bits_1 vssd) %vd(flash_bits_0 vssd)]
+ [d_clk d_pd d_sb11 d_sb10 d_sb9 d_sb8 d_sb7 d_sb6 d_sb5 d_sb4 d_sb3 d_sb2 d_sb1 d_sb0
+ d_fb2 d_fb1 d_fb0] dec_in
.model dec_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* RTL
* d_cosim takes the module's ports in declaration order, each vector from its top bit down.
* Icarus hands an unknown output bit over as 0, so out_undef below never shows one.
* Unknowns are caught by the Icarus reset test instead.
adec [d_clk d_pd d_sb11 d_sb10 d_sb9 d_sb8 d_sb7 d_sb6 d_sb5 d_sb4 d_sb3 d_sb2 d_sb1 d_sb0
+ d_fb2 d_fb1 d_fb0]
+ [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ready d_preset] dec_rtl
.model dec_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/polstep_dec.vvp"] delay=1e-11

* output bridges
aout [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_ready d_preset]
+ [a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_c6 a_c7 a_ready a_preset] dec_out
.model dec_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* CMOS drivers
* the code comes from the datapath, on the switched supply vdds
xbuf0 a_c0 code_0 vdds vssd dec_cosim_buffer
xbuf1 a_c1 code_1 vdds vssd dec_cosim_buffer
xbuf2 a_c2 code_2 vdds vssd dec_cosim_buffer
xbuf3 a_c3 code_3 vdds vssd dec_cosim_buffer
xbuf4 a_c4 code_4 vdds vssd dec_cosim_buffer
xbuf5 a_c5 code_5 vdds vssd dec_cosim_buffer
xbuf6 a_c6 code_6 vdds vssd dec_cosim_buffer
xbuf7 a_c7 code_7 vdds vssd dec_cosim_buffer
xbuf8 a_ready ready vddd vssd dec_cosim_buffer
xbuf9 a_preset preset vddd vssd dec_cosim_buffer
.ends polstep_dec

* Two inverters, so that the analog part sees the edge of a real gate
.subckt dec_cosim_buffer in out vddd vssd
xn1 mid in vssd vssd sg13_lv_nmos w=0.5u l=0.13u    $ minimum-length first stage
xp1 mid in vddd vddd sg13_lv_pmos w=1u l=0.13u
xn2 out mid vssd vssd sg13_lv_nmos w=1u l=0.13u     $ twice the first, for a few 100 fF of load
xp2 out mid vddd vddd sg13_lv_pmos w=2u l=0.13u
.ends dec_cosim_buffer
