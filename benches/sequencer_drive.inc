* SUPPLIES AND REFERENCE
Vdd vdd 0 PWL(0 0 1u {vdd})
Vlogic vdd_logic 0 PWL(0 0 1u {vdd_logic})
Ibias vdd iref PWL(0 0 1u {ibias})

* CLOCK AND RESET
* Digital, from the vectors that make rtl writes into build/rtl/clock.txt: the clock runs
* from 1 us and rst_n rises half a period before a start of 20 us, so a deck that includes
* this sets start=20u. An analog clock into a bridge cost a fifth of the run in time
* points at its edges, and it reaches nothing but the sequencer.
abits [rst_n_d clk_d] clock_source
.model clock_source d_source(input_file="$ROOT/build/rtl/clock.txt")
* rst_n also reaches the bias block, whose lines settle through bypass switches while it is low
arst_n [rst_n_d] [rst_n] logic_reset
.model logic_reset dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n

* SEQUENCER
* d_cosim takes a vector's bits most significant first.
aseq [rst_n_d clk_d] [col_rst_d bsel4_d bsel3_d bsel2_d bsel1_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d rst_d shr4_d shr3_d shr2_d shr1_d trk4_d trk3_d trk2_d trk1_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
