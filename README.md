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
          Mfb, Mamp,               C1 = 8 C2,            4 x (Cs, Ci)               bus, one pMOS      0.4 uA source,
          rppd load                OTA, pseudo-R         trk k, shr k               source follower    col_rst pull-up

 bias:      iref (100 nA) ──> vbn_ota, vbp_col, vbp_pr and vref (both RC filtered)
 sequencer: clk (2 MHz) ──> rtl/sequencer.sv ──> kit buffers ──> trk1-4, shr1-4, rst, bsel1-4, col_rst, sel_n0-7
```

| Block | File | Ports |
|---|---|---|
| photoreceptor | cells/photoreceptor.spice | pd vpr fb vbp_pr vref vdd vss |
| ota | cells/ota.spice | inp inn out vbn_ota vdd vss |
| gain_stage | cells/gain_stage.spice | vin vout vsum vinn vref rst vbn_ota vdd vss |
| demodulator | cells/demodulator.spice | vamp trk1-4 shr1-4 b1-4 vss |
| follower | cells/follower.spice | b1-4 bsel1-4 sel_n col_rst vref col vdd vss |
| pixel | cells/pixel.spice | pd col trk1-4 shr1-4 rst bsel1-4 sel_n col_rst vref vbp_pr vbn_ota vdd vss |
| readout | cells/readout.spice | col out col_rst vbp_col vdd vss |
| bias | cells/bias.spice | iref vbp_pr vbn_ota vbp_col vref vdd vss |
| column | cells/column.spice | pd0-7 out trk1-4 shr1-4 rst col_rst sel0-7 bsel1-4 iref vdd vdd_logic vss |

The ports fb (photoreceptor) and vsum/vinn (gain stage) exist so that the loop benches can
break the loops; the pixel ties them. The photoreceptor's load current comes from a pMOS
source biased by vbp_pr through a follower held by vref, so the photoreceptor takes
vbp_pr and vref instead of an nMOS bias line. The follower takes col_rst and vref because
its gate is set to vref during each column reset.

## Results

All figures are from the schematic (no layout is drawn yet) and were made by
`signoff run signoff/golockin_column.toml` on the configuration in `signoff/`, which
runs the benches of `benches/` at the corners of the locked limits file.

RESULTS_TABLE

## Frame

One frame is 202 periods of the 2 MHz clock (101 us): 8 periods of reset with every trk
and shr high, 130 periods of integrate in which each bucket gets exactly 32 tracks and 32
shares, and 64 periods of readout. Each read lasts two periods: sel_n of the pixel goes
low and col_rst is high for the first half period, and bsel of the bucket is high for the
whole second period. The column bench runs two frames from the supply ramp and judges the
second.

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
