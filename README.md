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

Every block is hand-written SPICE, and the sequencer is SystemVerilog running inside
ngspice through d_cosim and Icarus. The pixel is drawn in Magic from the kit's device
generators. The column, pixel and noise benches simulate its extraction, with every
coupling to the lines that the eight pixels share. A real-number SystemVerilog model of the pixel
and the column (`model/`) takes its parameters from block runs at each corner and is held
against the extracted pixel, and it carries a 64-pixel tile to N_eff. The sequencer goes
through the kit's stock OpenROAD flow (`flow/`). The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 Iph || 0.5 pF
      │
 pd ──┴─> photoreceptor ── vpr ──> gain stage ── vamp ──> demodulator ── b1..b4 ──> follower ── col ──> readout ──> out
          Mfb, Mamp,               C1 = 8 C2, OTA,       4 x (Cs, Ci)               bus, nMOS access,  0.4 uA source,
          rppd load                pseudo-R, vcm hold    trk k, shr k               pMOS follower      col_rst pull-up

 bias:      iref (50 nA) ──> vbn_ota, vbp_col, vbp_pr and vref_pr (RC filtered), vcm = 4/9 vdd; filters bypassed while rst_n is low
 sequencer: clk (2 MHz) ──> rtl/sequencer.sv ──> kit buffers ──> trk1-4, shr1-4, rst, bsel1-4, col_rst, sel0-7
```

| Block | File | Ports | Benches | Layout |
|---|---|---|---|---|
| photoreceptor | cells/photoreceptor.spice | pd vpr fb vbp_pr vref_pr vdd vss | pr_loop, startup, model (block run) | layout/photoreceptor.tcl |
| ota | cells/ota.spice | inp inn out vbn_ota vdd vss | gain_loop, headroom | layout/ota.tcl |
| gain_stage | cells/gain_stage.spice | vin vout vsum vinn vcm rst vbn_ota vdd vss | gain_loop, model (block run) | layout/gain_stage.tcl |
| demodulator | cells/demodulator.spice | vamp trk1-4 shr1-4 b1-4 vss | model (bucket runs), tile64 | layout/demodulator.tcl |
| follower | cells/follower.spice | b1-4 bsel1-4 sel sel_n col_rst vcm col vdd vss | model (read run), headroom | layout/follower.tcl |
| pixel | cells/pixel.spice | pd col trk1-4 shr1-4 rst bsel1-4 sel sel_n col_rst vcm vref_pr vbp_pr vbn_ota vdd vss | pixel, noise, model | layout/pixel.tcl, layout/tile.tcl |
| readout | cells/readout.spice | col out col_rst vbp_col vdd vss | column, readout (read settling on its extraction in signoff/readout.toml) | layout/readout.tcl |
| bias | cells/bias.spice | iref rst_n vbp_pr vref_pr vcm vbn_ota vbp_col vdd vss | startup (on its extraction in signoff/bias.toml), every bench | layout/bias.tcl |
| column | cells/column.spice | pd0-7 out trk1-4 shr1-4 rst col_rst sel0-7 bsel1-4 iref rst_n vdd vdd_logic vss | column (on benches/column_estimate.inc; its own extraction fails the residual row at ff_hot and has no bench in CI yet) | layout/column.tcl (first cut) |

The ports fb (photoreceptor) and vsum/vinn (gain stage) exist so that the loop benches can
break the loops; the pixel ties them. The photoreceptor's load current comes from a pMOS
source biased by vbp_pr through a follower held by vref_pr, which tracks vpr. The OTA's
+ input holds vcm as sampled at the end of each reset, so the shared line's noise and
drift never reach vamp during integrate. vcm is a ratio of like resistors, so the bucket
level stays inside the window between the OTA tail and the follower at every corner.
Each pixel gets sel and sel_n from two kit inverters: sel gates the nMOS access from the
bucket bus to the follower gate, sel_n the follower's pMOS select.

## Layout

Each block of the pixel is drawn by its own script (Magic, the kit's device generators),
with the shared helpers in `layout/common.tcl` and the pixel's frame and tracks in
`layout/floorplan.tcl`. `layout/pixel.tcl` places the blocks and draws the pixel's lines,
and `layout/tile.tcl` places the pixel 2 x 2 with mirroring, so the column lines abut.
The bias block (`layout/bias.tcl`) and the readout (`layout/readout.tcl`) are drawn for
the foot of the column, and `layout/column.tcl` assembles a first cut of the whole
column from the finished GDS (its own extraction fails the residual row at ff_hot
and has no bench in CI yet). `make layout` writes one GDS a cell to `build/layout/`,
and `make test` draws them before sign-off.

| Cell | Size | Area |
|---|---|---|
| pixel | 68.84 x 96.44 um | 6638.9 um2 |
| tile (2 x 2 pixels) | 137.68 x 192.88 um | 26556 um2 |
| bias | 68.84 x 389.6 um | 26820 um2 |
| readout | 12.5 x 9.6 um | 120 um2 |
| column (first cut) | 83.7 x 1185.3 um | 99211 um2 |

The four 1.5 pF integration capacitors dominate the area, with devices drawn under them.
C1 and C2 are a 3 x 3 array of 15 fF units with C2 in the centre and a ring of dummies,
with vsum on the top plates. The OTA's input pair and mirror are drawn as A B B A halves.
The photoreceptor's rppd load is straight bars joined in metal. Buckets 1 and 2 are
drawn on the left and 3 and 4 as their mirror images on the right, so the two buckets
that I or Q subtracts see the same couplings two quadrants apart. Each column line is a
Metal4 riser from bottom to top, which joins the pixels of a column by abutment, with
Metal3 only as far as its taps. The track and share lines that pulse together (trk k
and shr k+2) are drawn in pairs 2 um apart at the right edge. The four bias lines rise at
the left edge, each between vss risers and away from every switched line, because eight
pixels share each of them behind a MOhm filter (`doc/notes.rst`, Shared lines). Side by
side, columns share only vdd and vss.
`signoff/pixel.toml` checks DRC (the kit's KLayout deck) and LVS of each block, the pixel
and the tile, extracts the pixel with capacitance only, and runs the noise deck on the
extraction. `signoff/bias.toml` checks DRC and LVS of the bias block and runs the
photoreceptor start-up on its extraction, and `signoff/readout.toml` checks the readout and
its read settling on its extraction. `make extracted` also writes the reduced extraction
(`layout/reduce_pex.py`), which the column and pixel decks include as `pixel_drawn`, and
the couplings and line loads of seven more pixels (`pixel_neighbours`) for the pixel
bench. The reduction keeps every coupling to vcm, vref_pr, vbp_pr, vbn_ota and col.

![pixel](doc/pixel_layout.png) ![tile](doc/tile_layout.png)

## Results

The figure of every row at each corner, with its limit, netlist and verdict, and the
DRC, LVS and planted-fault checks are in [doc/results.rst](doc/results.rst), which `make
results` writes from the reports of the last whole `signoff run` of every configuration
(`make test`, as `.ci/run` runs it). The column bench simulates eight drawn pixels, each
the reduced extraction with every coupling to the shared lines, for two frames after a
held reset, and judges the second. The pixel bench simulates one drawn pixel with the
seven others' couplings on the column's lines over three frames, and judges the second
and third. The noise and model benches simulate Magic's own extraction. Everything else
is on the schematic. `make column` prints the I/Q table of the eight pixels at tt.

## Frame

One frame is 202 periods of the 2 MHz clock (101 us): 8 periods of reset with every trk
and shr high, 130 periods of integrate in which each bucket gets exactly 32 tracks and 32
shares, and 64 periods of readout. Each read lasts two periods. The pixel's select and
the column reset rise in the middle of the first period, half a period after the last
bucket select fell, the column reset lasts half a period, and the bucket select is high
for the whole second period. While rst_n is low the sequencer holds every pixel in
reset and the bias block bypasses its line filters. The clocked benches release rst_n
50 us after the supply ramp, and a frame is judged only after a whole frame has run
before it, as in a running column. The column bench prints its first frame beside the
judged one, and the model bench judges the same frames as the pixel bench.

## Running

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make test` | builds the sequencer for d_cosim, draws the layout, runs the Tcl tests of the measurement code and the sequencer's Icarus benches, then `signoff run` on `signoff/golockin_column.toml`, `signoff/pixel.toml`, `signoff/bias.toml`, `signoff/readout.toml` and `signoff/column.toml`, whole | see the closing line of the run |
| `make layout` | draws every block, the pixel, the tile, the bias block, the readout and the column into `build/layout/` | under a minute |
| `make column` | the whole column at the typical corner, then the I/Q table of its eight pixels; nothing is printed until the table | about 10 minutes |
| `make crossings` | the shortest bench of each block at the crossed corners (`signoff/crossings.toml`), outside CI; its results are in `doc/notes.rst` | about 10 minutes |
| `make sequencer` | the sequencer's self-checking testbench around the model column, and its reset test | about 1 minute |
| `make tcl-test` | the tests of the measurement code in `tcl/`, of the model bench and of the results generator | seconds |
| `make psrr` | supply rejection at 500 kHz on vdd and vdd_logic at the three corners, outside CI | under a minute |
| `make noise-iq` | the model estimate of the demodulated I and Q noise at the three corners, outside CI | under a minute |
| `make sweeps` | amplitude against reference current (model bench, three corners) and against depth (model and pixel bench, tt), outside CI, into `build/sweeps/` | about 15 minutes |
| `make plots` | the datasheet's plots from the last `signoff run` and `make sweeps` | about 1 minute |
| `make results` | `doc/results.rst` from the reports of the last whole `signoff run` of every configuration | seconds |

The project needs `signoff`, the sign-off tool installed on these machines, together with
ngspice (with XSPICE and d_cosim), Icarus Verilog, Magic, KLayout's Python module
(`$PYTHON_EXE`), tclsh, the OpenROAD flow scripts under FLOW_HOME (yosys, openroad and
OpenSTA) and the IHP SG13G2 kit under PDK_ROOT. The plots use gnuplot. `.ci/run` installs the
Debian packages, checks the rest and calls `make test`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list in `signoff/pending`.
