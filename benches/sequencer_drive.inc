* SUPPLIES AND REFERENCE
Vdd vdd 0 PWL(0 0 1u {vdd})
Vlogic vdd_logic 0 PWL(0 0 1u {vdd_logic})
Ibias vdd iref PWL(0 0 1u {ibias})

* CLOCK AND RESET
* The clock runs from 1 us, so that the sequencer holds the pixels in reset until start,
* which must lie a whole number of periods after it. A digital clock from a d_source saved
* a fifth of the run but stopped the Icarus shim on a time reversal at ss_cold.
* In reset the lines stand still, so the clock stops after eight periods and runs again
* eight periods before start: its edges in between cost the pixel bench 5% of its time
* steps and moved no reading by more than 3 uV (ss_cold, sample 1).
Vclk clk clk_late PULSE(0 {vdd_logic} 1u 2n 2n {period/2-2n} {period} 8)
Vclk_late clk_late 0 PULSE(0 {vdd_logic} {start-8*period} 2n 2n {period/2-2n} {period})
Vrst rst_n 0 PWL(0 0 {start-period/2} 0 {start-period/2+2n} {vdd_logic})

* SEQUENCER
* d_cosim takes a vector's bits most significant first.
abits [rst_n clk] [rst_n_d clk_d] logic_in
.model logic_in adc_bridge in_low=0.5 in_high=0.5
aseq [rst_n_d clk_d] [col_rst_d bsel4_d bsel3_d bsel2_d bsel1_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d rst_d shr4_d shr3_d shr2_d shr1_d trk4_d trk3_d trk2_d trk1_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
