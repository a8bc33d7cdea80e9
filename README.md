# golockin-column

golockin-column is an eight-pixel lock-in detection column in IHP SG13G2 for the detector
chip of an acousto-optic imaging head. Each pixel recovers the in-phase and quadrature
amplitude of a 500 kHz modulation riding on a 50 nA photocurrent, at about 1.5 uW. The
photoreceptor converts at UT/kappa per e-fold and capacitor ratios set the rest of the
gain, so a threshold offset moves a pixel's operating point but not its gain. The earlier
0.35 um design had a pixel gain of exp(2V/U0), with U0 = 35 mV, and its 13 mV offset
spread collapsed N_eff (first reference document, *Implementation of integrated circuits
dedicated to the analysis of temporal correlations of optical speckle*, chapter 2,
section 2.2.3). The photodiode is a bench model, a current in parallel with 0.5 pF, and
every device is a 1.2 V sg13_lv transistor or a kit passive.

The column is a first cut: every block is hand-written SPICE on the schematic level, with
the sequencer in SystemVerilog running inside ngspice through d_cosim and Icarus. The
pixel is not drawn yet, and the real-number model and the sequencer's OpenROAD flow are
not built yet (see `signoff/pending`).

## Block diagram

```
 Iph || 0.5 pF
      │
 pd ──┴─> photoreceptor ── vpr ──> gain stage ── vamp ──> demodulator ── b1..b4 ──> follower ── col ──> readout ──> out
          Mfb, Mamp,               C1 = 8 C2, OTA,       4 x (Cs, Ci)               bus, nMOS access,  0.4 uA source,
          rppd load                pseudo-R, vcm hold    trk k, shr k               pMOS follower      col_rst pull-up

 bias:      iref (100 nA) ──> vbn_ota, vbp_col, vbp_pr and vref_pr (RC filtered), vcm = 4/9 vdd
 sequencer: clk (2 MHz) ──> rtl/sequencer.sv ──> kit buffers ──> trk1-4, shr1-4, rst, bsel1-4, col_rst, sel0-7
```

| Block | File | Ports |
|---|---|---|
| photoreceptor | cells/photoreceptor.spice | pd vpr fb vbp_pr vref_pr vdd vss |
| ota | cells/ota.spice | inp inn out vbn_ota vdd vss |
| gain_stage | cells/gain_stage.spice | vin vout vsum vinn vcm rst vbn_ota vdd vss |
| demodulator | cells/demodulator.spice | vamp trk1-4 shr1-4 b1-4 vss |
| follower | cells/follower.spice | b1-4 bsel1-4 sel sel_n col_rst vcm col vdd vss |
| pixel | cells/pixel.spice | pd col trk1-4 shr1-4 rst bsel1-4 sel sel_n col_rst vcm vref_pr vbp_pr vbn_ota vdd vss |
| readout | cells/readout.spice | col out col_rst vbp_col vdd vss |
| bias | cells/bias.spice | iref vbp_pr vref_pr vcm vbn_ota vbp_col vdd vss |
| column | cells/column.spice | pd0-7 out trk1-4 shr1-4 rst col_rst sel0-7 bsel1-4 iref vdd vdd_logic vss |

The ports fb (photoreceptor) and vsum/vinn (gain stage) exist so that the loop benches can
break the loops; the pixel ties them. The photoreceptor's load current comes from a pMOS
source biased by vbp_pr through a follower held by vref_pr, which tracks vpr. The OTA's
+ input holds vcm as sampled at the end of each reset, so the shared line's noise and
drift never reach vamp during integrate. vcm is a ratio of like resistors, so the bucket
level stays inside the window between the OTA tail and the follower at every corner.
Each pixel gets sel and sel_n from two kit inverters: sel gates the nMOS access from the
bucket bus to the follower gate, sel_n the follower's pMOS select.

## Results

All figures are from the schematic (no layout is drawn yet) and were made by
`signoff run signoff/golockin_column.toml` on the configuration in `signoff/`, which
runs the benches of `benches/` at the corners of the locked limits file.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, phase error (deg) | at most 5 | 1.66 | | | met |
| function, phase error (deg) | at most 5 | 1.66 | 28.5 | 80.8 | pending |
| amplitude (mV per 1%) | at least 1.5 | 2.57 | 0.043 | 0.15 | pending |
| phase_variation (%) | at most 10 | 3.3 | 77.9 | 59.2 | pending |
| gain_sigma (sigma/mean, 16 samples) | at most 0.08 | 0.016 | 0.41 | 0.041 | pending |
| residual (%, 10, 50, 200 nA) | at most 10 | 0.53 | 8.3 | 3.6 | met, see below |
| residual_mismatch (%, 16 samples, project row) | at most 10 | 4.8 | 804 | 30.2 | pending |
| noise (fA/rtHz, .noise estimate) | at most 200 | 206 | 479 | 211 | pending |
| power (uW per pixel) | at most 1.5 | 1.494 | | | met |
| photoreceptor_stability (deg, 10 to 200 nA) | at least 45 | 51.4 | 47.6 | 59.4 | met |
| gain_stage_stability (deg) | at least 60 | 135.6 | 86.9 | 137.4 | met |
| photoreceptor_startup (us) | at most 50 | 31.2 | 44.6 | 19.1 | met |
| sequencer_bench, sequencer_reset (count) | 0 | 0, 0 | | | met (Icarus, RTL) |
| amplitude_10n (mV per 1%, stretch) | at least 1.5 | 2.64 | 0.72 | 2.44 | printed |

The whole column demodulates at the typical corner. At ss_cold and ff_hot it does not
yet: vref comes from two stacked nMOS diodes and spans 0.30 to 0.57 V over the corners,
so at ss_cold the column output sits near the 1.08 V rail, and at ff_hot the OTA tail
has little headroom. The residual row passes at ss_cold only because the output is
saturated there and every bucket reads the same, so that pass carries no weight until
the headroom is fixed. The model, tile64 and flow rows are not run, since those parts
are not built. `signoff/pending` lists every open item with its figure, and
`doc/notes.rst` records the attempts.

The I/Q table of the eight pixels at tt comes from `make column` (schematic, typical
corner, 50 nA, second frame):

| Pixel | Modulation | I (mV) | Q (mV) | A (mV) | Phase (deg) |
|---|---|---|---|---|---|
| 0 | 1% at 0 deg | -2.369 | 1.007 | 2.574 | 157.0 |
| 1 | 1% at 45 deg | -2.419 | -1.059 | 2.640 | -156.4 |
| 2 | 1% at 90 deg | -1.021 | -2.458 | 2.661 | -112.6 |
| 3 | 1% at 135 deg | 0.956 | -2.459 | 2.638 | -68.8 |
| 4 to 6 | none | -0.029 | -0.071 | 0.077 | |
| 7 | none | -0.029 | -0.093 | 0.097 | |

## Frame

One frame is 202 periods of the 2 MHz clock (101 us): 8 periods of reset with every trk
and shr high, 130 periods of integrate in which each bucket gets exactly 32 tracks and 32
shares, and 64 periods of readout. Each read lasts two periods. The pixel's select and
the column reset rise in the middle of the first period, half a period after the last
bucket select fell, the column reset lasts half a period, and the bucket select is high
for the whole second period. While rst_n is low the sequencer holds every pixel in
reset, so the first frame after rst_n rises is valid once the photoreceptors have settled
(the benches release rst_n 50 us after the supply ramp). The column bench judges that
first frame.

## Running

| Command | What it does |
|---|---|
| `make test` | builds the sequencer for d_cosim, runs the Tcl tests of the measurement code and the sequencer's Icarus benches, then `signoff run signoff/golockin_column.toml`, whole |
| `make column` | the whole column at the typical corner, then the I/Q table of its eight pixels |
| `make sequencer` | the sequencer's self-checking testbench and reset test |
| `make tcl-test` | the tests of the measurement code in `tcl/` |

The project needs `signoff`, the sign-off tool installed on these machines, together with
ngspice (with XSPICE and d_cosim), Icarus Verilog, tclsh and the IHP SG13G2 kit under
PDK_ROOT. `.ci/run` installs the Debian packages and calls `make test`. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list in `signoff/pending`.
