* sequencer in the loop: am_seq in Icarus, fed and read through bridges

* logic rail and pins, with real edges
.param tclk=1u tedge=0.2n
* clk_pulses: number of clock pulses, 0 = no end (a held rotation needs none after it settles)
.param clk_pulses=0
vclk clk 0 PULSE(0 {vddl} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk} {clk_pulses})
vrstn rst_n 0 PWL(0 0 {t_rst} 0 {t_rst+tedge} {vddl})
.param t_pd2=2 pd_c=0
vpd pd_pin 0 PWL(0 {vddl*pd_a} {t_pd} {vddl*pd_a} {t_pd+tedge} {vddl*pd_b} {t_pd2} {vddl*pd_b} {t_pd2+tedge} {vddl*pd_c})
vhold hold 0 PWL(0 {vddl*hold_a} {t_hold} {vddl*hold_a} {t_hold+tedge} {vddl*hold_b})
* each enable: level a, level b from t_en<k>, level c from t_en<k>c (2 s: never, by default)
.param en0_c=1 t_en0c=2
.param en1_a=1 en1_b=1 t_en1=1 en1_c=1 t_en1c=2
.param en2_a=1 en2_b=1 t_en2=1 en2_c=1 t_en2c=2
.param en3_a=1 en3_b=1 t_en3=1 en3_c=1 t_en3c=2
ven0 en0 0 PWL(0 {vddl*en0_a} {t_en0} {vddl*en0_a} {t_en0+tedge} {vddl*en0_b} {t_en0c} {vddl*en0_b} {t_en0c+tedge} {vddl*en0_c})
ven1 en1 0 PWL(0 {vddl*en1_a} {t_en1} {vddl*en1_a} {t_en1+tedge} {vddl*en1_b} {t_en1c} {vddl*en1_b} {t_en1c+tedge} {vddl*en1_c})
ven2 en2 0 PWL(0 {vddl*en2_a} {t_en2} {vddl*en2_a} {t_en2+tedge} {vddl*en2_b} {t_en2c} {vddl*en2_b} {t_en2c+tedge} {vddl*en2_c})
ven3 en3 0 PWL(0 {vddl*en3_a} {t_en3} {vddl*en3_a} {t_en3+tedge} {vddl*en3_b} {t_en3c} {vddl*en3_b} {t_en3c+tedge} {vddl*en3_c})

* PD reaches the block through a stdcell-like driver too
rpd pd_pin PD 2k

* into the sequencer
.model seq_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1p fall_delay=1p
aseq_in [clk rst_n pd_pin hold en3 en2 en1 en0] [d_clk d_rst_n d_pd d_hold d_en3 d_en2 d_en1 d_en0] seq_in

* am_seq; the first node of each list is the vector's MSB
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/am_seq_cosim.vvp"] delay=1p
aseq [d_clk d_rst_n d_pd d_hold d_en3 d_en2 d_en1 d_en0]
+ [d_pre3 d_pre2 d_pre1 d_pre0 d_park3 d_park2 d_park1 d_park0
+  d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+  d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] seq_model

* out to the shifters: stdcell-like edges and drive
* Before the first event the bridges give their undefined level: set it to the reset state
* (SEL and PRE low, PARK high), so the operating point is the reset state and no latch
* starts from a half-level input.
.model seq_out_low dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=0.1n t_fall=0.1n
.model seq_out_high dac_bridge out_low=0 out_high={vddl} out_undef={vddl} t_rise=0.1n t_fall=0.1n
aseq_pre [d_pre3 d_pre2 d_pre1 d_pre0] [pre3_d pre2_d pre1_d pre0_d] seq_out_low
aseq_park [d_park3 d_park2 d_park1 d_park0] [park3_d park2_d park1_d park0_d] seq_out_high
aseq_sel [d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+  d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+  sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] seq_out_low
rsel0 sel0_d SEL0 2k
rsel1 sel1_d SEL1 2k
rsel2 sel2_d SEL2 2k
rsel3 sel3_d SEL3 2k
rsel4 sel4_d SEL4 2k
rsel5 sel5_d SEL5 2k
rsel6 sel6_d SEL6 2k
rsel7 sel7_d SEL7 2k
rsel8 sel8_d SEL8 2k
rsel9 sel9_d SEL9 2k
rsel10 sel10_d SEL10 2k
rsel11 sel11_d SEL11 2k
rsel12 sel12_d SEL12 2k
rsel13 sel13_d SEL13 2k
rsel14 sel14_d SEL14 2k
rsel15 sel15_d SEL15 2k
rpark0 park0_d PARK0 2k
rpark1 park1_d PARK1 2k
rpark2 park2_d PARK2 2k
rpark3 park3_d PARK3 2k
rpre0 pre0_d PRE0 2k
rpre1 pre1_d PRE1 2k
rpre2 pre2_d PRE2 2k
rpre3 pre3_d PRE3 2k
