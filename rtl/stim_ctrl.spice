.subckt stim_ctrl EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT N2
+ params: duty1=1 duty2=1 rest=20 start=0.5u edge=1n
* The deck must define vddl and the d_cosim model stim_ctrl_model, since the
* model's library path holds the project root.

* CLOCK
* The 1 MHz clock stays an event source, so the solver sees no clock edge.
VCLOCK clock_control 0 0.5
ACLOCK clock_control clock clock_source
.model clock_source d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5
+ init_phase=180 rise_delay=1e-12 fall_delay=1e-12)

* RESET
* The model is evaluated only after an input event, so RESET rises one edge
* after time zero to load the idle outputs before the first clock.
VRESET reset_level 0 PWL(0 0 {edge} 1 {start} 1 {start+edge} 0)

* REGISTERS
VDUTY1_2 duty1_2 0 {floor(duty1/4) - 2*floor(duty1/8)}
VDUTY1_1 duty1_1 0 {floor(duty1/2) - 2*floor(duty1/4)}
VDUTY1_0 duty1_0 0 {duty1 - 2*floor(duty1/2)}
VDUTY2_2 duty2_2 0 {floor(duty2/4) - 2*floor(duty2/8)}
VDUTY2_1 duty2_1 0 {floor(duty2/2) - 2*floor(duty2/4)}
VDUTY2_0 duty2_0 0 {duty2 - 2*floor(duty2/2)}
VREST15 rest15 0 {floor(rest/32768) - 2*floor(rest/65536)}
VREST14 rest14 0 {floor(rest/16384) - 2*floor(rest/32768)}
VREST13 rest13 0 {floor(rest/8192) - 2*floor(rest/16384)}
VREST12 rest12 0 {floor(rest/4096) - 2*floor(rest/8192)}
VREST11 rest11 0 {floor(rest/2048) - 2*floor(rest/4096)}
VREST10 rest10 0 {floor(rest/1024) - 2*floor(rest/2048)}
VREST9 rest9 0 {floor(rest/512) - 2*floor(rest/1024)}
VREST8 rest8 0 {floor(rest/256) - 2*floor(rest/512)}
VREST7 rest7 0 {floor(rest/128) - 2*floor(rest/256)}
VREST6 rest6 0 {floor(rest/64) - 2*floor(rest/128)}
VREST5 rest5 0 {floor(rest/32) - 2*floor(rest/64)}
VREST4 rest4 0 {floor(rest/16) - 2*floor(rest/32)}
VREST3 rest3 0 {floor(rest/8) - 2*floor(rest/16)}
VREST2 rest2 0 {floor(rest/4) - 2*floor(rest/8)}
VREST1 rest1 0 {floor(rest/2) - 2*floor(rest/4)}
VREST0 rest0 0 {rest - 2*floor(rest/2)}

* Register bits are 0 or 1 V, reset included.
AREGISTERS [reset_level duty1_2 duty1_1 duty1_0 duty2_2 duty2_1 duty2_0
+ rest15 rest14 rest13 rest12 rest11 rest10 rest9 rest8
+ rest7 rest6 rest5 rest4 rest3 rest2 rest1 rest0]
+ [reset d1_2 d1_1 d1_0 d2_2 d2_1 d2_0
+ r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] register_bridge
.model register_bridge adc_bridge(in_low=0.5 in_high=0.5)

ACOMPARATOR [CMP_OUT] [comparator] comparator_bridge
.model comparator_bridge adc_bridge(in_low={vddl/2} in_high={vddl/2})

* CONTROLLER
* Vector bits are MSB first. Verilator lists the ports that fit in 8 bits
* before the 16-bit REST, so CMP_OUT comes ahead of REST here, unlike the
* module's port order. Node names differ from the ports in more than case,
* since SPICE ignores case.
ACONTROLLER [clock reset d1_2 d1_1 d1_0 d2_2 d2_1 d2_0 comparator
+ r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+ [en0_logic pol0_logic en1_logic pol1_logic enable_logic strobe_logic n2_5 n2_4 n2_3 n2_2 n2_1 n2_0] stim_ctrl_model

* OUTPUTS
AOUTPUTS [en0_logic pol0_logic en1_logic pol1_logic enable_logic strobe_logic] [EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vddl} t_rise={edge} t_fall={edge})

ACOUNT [n2_5 n2_4 n2_3 n2_2 n2_1 n2_0] [count5 count4 count3 count2 count1 count0] count_bridge
.model count_bridge dac_bridge(out_low=0 out_high=1 t_rise={edge} t_fall={edge})
BCOUNT N2 0 V = 32*v(count5) + 16*v(count4) + 8*v(count3) + 4*v(count2) + 2*v(count1) + v(count0)
.ends stim_ctrl
