Design notes
============

Each design failure met while the first cut was built, with its cause and fix, and each
recorded attempt at a limit that is still missed. Figures are from the schematic, run
with ``signoff sim signoff/golockin_column.toml BENCH --corner CORNER`` unless a note
says otherwise.

Photoreceptor
-------------

- **vpr far too low with long channels.** With Mfb and Mamp at L = 1 um, vpr sat at
  0.26 V at tt and 0.04 V at ff_hot and 10 nA, because the long-channel nMOS threshold
  of the kit is only about 0.2 V. The drop on the load then set K near 12. Fix: Mfb at
  L = 0.2 um and Mamp at L = 0.4 um, which put vpr at 0.44 V at tt.
- **An rhigh load starved the follower at ff_hot.** The amplifier current is the drop
  over the load, and rhigh moves by 25% over its corners and by -2300 ppm/K, so at
  ff_hot the amplifier took all of Mi's current, Mt carried 7 to 26 nA and the margin
  fell to 45.4 degrees. Fix: rppd (10%, +170 ppm/K), 1600 um long.
- **Weak-inversion current source starved the follower.** Mi at 12/4 um left Mt at
  27 nA, whose 1 MOhm source impedance let 55 fA/rtHz of Mi's noise into the load. Fix:
  Mi at 2/8 um mirroring about 420 nA, so Mt carries about 90 nA.
- **Start-up slower than 50 us from the bias lines.** With 10 pF on vref and 8 pF on
  vbp_pr fed by 50 to 100 nA, the lines slewed for 30 to 45 us and vpr followed vref.
  The first RC filter (2.2 MOhm into 2.4 pF, vref branch 50 nA) gave 52.9 us at tt. With
  150 nA into the vref diodes it gave 39.4 us at tt but 54.8 us at ss_cold. Fix: 3 MOhm
  of rhigh into 1.35 pF on both lines, vref branch 100 nA, giving 31.2 us at tt,
  44.6 us at ss_cold and 18.8 us at ff_hot.
- **Source starved of headroom at ss_cold.** In the post-reset operating point the
  source Mi (2/8 um, VDSsat 183 mV) had -13 mV of VDS - VDSsat at ss_cold, because vref_pr
  reads 0.586 V there and t sits one pMOS VSG above it. Fix: Mi at 3/4 um (same area, W/L
  0.75) and the vref_pr diodes at 1.4/4 um for 70 nA, which leave Mi 80 mV at ss_cold.
  RL went to 1400 um to hold the amplifier near 340 nA at tt.
- **Start-up 88 us with eight pixels on the bias lines.** Once the start-up bench carried
  eight photoreceptors and gain stages, vbp_pr carried eight source gates beside its
  filter capacitor and slewed from the supply on the diode current alone: 88 us at tt and
  94 us at ss_cold. Fix: Mi at 3/4 um, a quarter of the gate area of the 4.8/8 um
  tried before, the diode branch at 65 nA, and both photoreceptor filters at 1.5 MOhm: 29.9,
  41.0 and 19.9 us at tt, ss_cold and ff_hot.
- **Mamp at 10 nA and ff_hot.** Mamp keeps 43.6 mV of VDS - VDSsat at ff_hot and 10 nA
  (vpr at 0.17 V), under the 50 mV margin (46.0 mV before the source was cut to 2.7/4 um).
  At 50 nA it has 99 mV. A narrower Mamp raises pd and vpr: 5/0.4 um gave 56.7 mV and
  4.5/0.4 um 63.1 mV, but both raise vpr at ss_cold, where the source Mi then loses its
  margin, and both cost noise at ff_hot. Not yet mended.
- **Source current that carries no signal.** Mt carried 80 nA at tt only to hold t. The
  source is now 2.7/4 um (about 382 nA), which leaves Mt 55 nA at tt and 22 nA at ss_cold and
  10 nA. Mt's current does not fall one for one with the source, because t drops with
  Mt's VSG and takes the amplifier current down (341 to 327 nA at tt). A lower Mt raises
  the impedance at t, so more of Mi's noise reaches vpr (31 to 38 fA at tt).
- **Degenerated source, vref_pr at half current.** The load reference at 36 nA
  (XMp_ref 0.5/4 um) lowers vref_pr by 48 mV, and rhigh source resistors under Mi and its
  bias diode cut Mi's noise (38 to 23 fA at ff_hot with 60 um). With RL at 950 to 1050 um,
  Mamp at 5/0.4 um and Mi at 4/4 um this gave 1169 nA a pixel and 189.2, 195.0 and
  198.2 fA/rtHz, but pr_loop fell to 42.4 degrees at ss_cold and 10 nA (Mt at 8 nA), start-up
  took 52.0 us at ss_cold (vref_pr slews on half the current), and Mi kept only 46 to 52 mV
  at ss_cold and 200 nA. A 0.7 pF vref_pr filter capacitor gave 50.6 us. Not kept.

The loop's phase margin with eight pixels on the bias lines (``pr_loop``) and the
start-up at 10 nA (``startup``) are the photoreceptor_stability and
photoreceptor_startup rows of ``doc/results.rst``.

Gain stage
----------

- **OTA inputs swapped.** The loop latched with vamp at 0 V because the inverting input
  was put on the diode side of the pair. Fix: inp on the diode side.
- **Tail mirrored 1.1 uA instead of 650 nA.** A single 6.5 um finger against a 1 um
  diode does not mirror 6.5 times (narrow-width effect). Fix: tail and bias diode both
  built from 0.5 um fingers, 13 against 2.
- **Closed-loop gain 5.2 instead of 7.2 (open).** The lv nMOS intrinsic gain is 20 to
  30 at these currents, so the OTA's DC gain is about 22 and the loop gain only about
  2.7. Longer pairs did not help. The amplitude row still holds with margin (2.55 mV
  against 1.5 mV at tt), so no change was made in the first cut.
- **Mirror noise.** The strong-inversion mirror (0.3/5 um, gm 2 uS) gave 56 and 45 fA at
  tt. The mirror is now 4/1 um near weak inversion over rhigh source resistors of about
  600 kOhm, so its noise current is mostly the resistors' 4kT/R: 34 and 23 fA from the
  resistors and 14 and 10 fA from the devices. A 680 kOhm version left XM1 at -17 mV of
  VDS - VDSsat at ss_cold, and its tail noise no longer cancelled (45 fA from XM5), so the
  resistors stop at 220 um, which leaves XM1 78 mV there.
- **Tail noise through the degenerated mirror.** The slower mirror lets part of the tail
  current noise through, and the vbn_ota line is common to every pixel: XMref gave 21.8 fA
  with the 800 um filter resistor. Fix: 2400 um (about 6.5 MOhm) into the same 1.35 pF,
  with the photoreceptor and column diodes kept on the filtered line: 7.3 fA.
- **Input pair width.** A 3/1 um pair gives 1.3 to 1.7 fA/rtHz less noise than 2/1 um at
  every corner and keeps the loop gain (2.42 at tt against 2.46). Longer pairs add input
  capacitance and noise (3/1.5 um: 192.4 fA/rtHz at tt, 4/2 um: 195.9), and shorter ones
  lower the loop gain (3/0.8 um: 2.27 at tt). The wider pair lowers the tail node, so its
  VDS - VDSsat falls to 57 mV at ss_cold, and the tail at tt carries 688 nA instead of 680.
- **Tail current at ss_cold.** The tail carries 597 nA at ss_cold against 688 at tt and
  787 at ff_hot, because its drain sits 0.1 V below the bias diode's there. This is why the
  pair gives 74 fA at ss_cold against 68 at tt.
- **Loop figures from the bias block.** ``gain_loop`` now biases the stage from the bias
  block, drives it from a photoreceptor and hangs eight gain stages and photoreceptors on
  the lines. The DC loop gain is read at 10 kHz, above the pseudo-resistor's corner.

======== ============= ========= ==========
Corner   loop gain     gain 10k  gain 500k
======== ============= ========= ==========
tt       2.42          4.97      4.79
ss_cold  2.83          5.16      4.86
ff_hot   2.72          4.07      4.57
======== ============= ========= ==========

  The phase margin is the gain_stage_stability row of ``doc/results.rst``.

  These are with the 3/1 um pair, on the bench as it now stands, which drives the stage from
  a photoreceptor in integrate.
- **Closed-loop gain read through the bias lines.** The bench broke one copy's loop and
  drove it with 1 V while the closed copy took 1 nA of photocurrent, and the two share
  the bias lines. The 500 kHz gain read 6.58, 8.17 and 5.05 at tt, ss_cold and ff_hot, up
  to 1.8 of it from the other copy's drive (found by the model's own stage run, which
  read 4.79 at tt with that drive off). Fix: the injection is 1 mV, so both drives are
  about a millivolt. The table above is from the fixed bench (``signoff sim
  signoff/golockin_column.toml gain_loop --corner CORNER``); margin and loop gain did not
  move.

  The first cut's OTA read 4.25 at 500 kHz on the same bench at tt, so the mirror change
  costs no gain. The earlier 5.0 came from an ideal source behind rhigh in place of the
  photoreceptor. The loop gain stays near 2.5 because the lv nMOS intrinsic gain is low;
  no size tried here raised it without headroom at ss_cold.

Demodulator and readout
-----------------------

- **Switch charge mismatch at Cs = 50 fF.** The largest unmodulated amplitude over 16
  mismatch samples at ff_hot was 0.40 mV at the buckets against about 0.3 mV allowed.
  Wider or longer switches made it worse. Fix: Cs = 100 fF and Ci = 1.5 pF at the same
  alpha, giving 0.17 mV.
- **Bucket reset not settled at ss_cold from power-up.** Two minimum switches in series
  charge 1.6 pF with a time constant of 0.4 to 0.8 us at ss_cold, so the first frame
  after power-up was not valid there. The sequencer now holds the pixels in reset while
  rst_n is low (see Common-mode line), and the benches judge the first frame after a
  50 us held reset.
- **Follower charge into the first bucket read.** The residual of the pixel bench was
  37% at tt with a 2/0.5 um follower and 8.7% with a 0.5/0.3 um one, and every
  unmodulated pixel of the column read a 0.23 mV vector, which gave a phase variation of
  12.7%. Cause: the follower gate is isolated when the pixel is selected, and the source
  jumps from its floating level, so the first bucket met a different gate charge than
  the other three. The bucket selects are also shared by all pixels. Fix: the bucket
  selects reach the follower gate through a pMOS gated by sel_n, and an nMOS sets the
  gate to vref during every column reset. The sequencer now gives the column reset the
  first half of each read and the bucket select the whole second period. Residual at tt
  fell to 1.46% (pixel bench) and the phase variation to 2.4% (column bench).
- **Power 1.52 uW against 1.5 uW.** The column reset pull-up let the selected follower
  draw several microamperes for a whole period in every read, and the bias branches had
  been raised for start-up. Fix: the column reset lasts half a period, the vref branch
  is 100 nA and the column source 0.4 uA.

Common-mode line
----------------

- **Two stacked diodes left no window at ss_cold.** The shared vref read 0.45 V at tt,
  0.57 V at ss_cold and 0.30 V at ff_hot, while the OTA tail and the follower's ceiling
  leave 0.40 to 0.55 V at ss_cold. Fix: vref_pr keeps the two diodes for the
  photoreceptor load, and a new line vcm = 4/9 vdd from nine equal rhigh units serves the
  OTA's + input and the follower's gate reset. It reads 0.48 V at ss_cold, 0.53 V at tt
  and 0.59 V at ff_hot, and the headroom bench puts the OTA tail at 64 mV of margin at
  ss_cold.
- **A heavily filtered vcm settled too slowly.** With the divider's 2.6 MOhm into 5.4 pF
  (chosen for about 8 fA/rtHz at 500 kHz), vcm still moved 7 mV at 100 us at ss_cold.
  Frame 0 of the pixel bench ran with vamp railed low, the 4 us reset of frame 1 could
  not bring the four buckets back (the OTA slews 0.1 V/us into 6.4 pF), vamp railed at
  0.98 V for the whole frame, and the unmodulated reading sat at the column source's
  ceiling (``signoff sim ... pixel --corner ss_cold``, waveforms of vcm, vamp, vsum and
  the buckets). Fix: each gain stage samples vcm onto a 100 fF hold capacitor at its
  OTA's + input during reset (XM12, XC3), so the line's noise and drift never reach vamp
  during integrate, and vcm keeps a single 1.35 pF capacitor.
- **Buckets from power-up.** The sequencer now holds the pixels in reset while rst_n is
  low, so the buckets follow vamp from power-up and the first frame after the release is
  valid. The pixel bench releases rst_n at 50 us and judges frames 0 and 1, a third less
  simulated time than the three frames of the first cut.

Follower
--------

- **pMOS gate access could not pass the bucket level.** With the bucket level inside the
  window at ss_cold, the 0.15/0.13 um pMOS access measured 121 MOhm. Fix: an nMOS access
  XMA gated by a per-pixel select sel, driven by a second kit inverter after sel_n, and
  a 4/0.5 um follower (VSG 0.41 V at ss_cold instead of 0.49 V).

- **Bucket 1 read low in every pixel but the first.** The column bench at tt read the
  unmodulated pixels with bucket 1 0.14 mV below the other three (unmodulated amplitude
  0.14 mV, phase variation 5.7%), while the pixel bench read them flat. The bus of a
  pixel that waits for its read floats through the integrate and drifts, and the first
  read of the column (pixel 0, bucket 1) joins every pixel's bus to its bucket 1 through
  the shared bsel1. Fix, first step: the column reset sets every pixel's bus to vcm, and
  the selected pixel's gate through XMA.
- **Then bucket 4 read low.** With the bus reset, bucket 4 of the unmodulated pixels read
  0.23 mV low (phase variation 9.8% at tt, 14% at ff_hot). At the first read of a pixel
  its select, the column reset and the fall of the previous read's bsel4 came on the same
  clock edge, so bucket 4 of the next pixel shared charge with its own floating gate for
  the length of the edge skew (waveforms of the buckets, bus and gate of pixel 4). Fix:
  the column reset and the pixel select rise in the middle of the read's first period,
  half a period after the last bucket select fell, and the sequencer testbench fails a
  select that rises within half a period of a bucket select. The unmodulated amplitude
  fell to 7 uV at tt and the phase variation to 0.15% (``signoff sim ... column``).

Power
-----

- **Column power 1.505 uW against 1.5 uW** at tt after the vcm divider was added. Fix:
  the divider's units doubled to 2.4 MOhm (it is only sampled in reset), the line drivers
  are sg13g2_buf_1 instead of buf_2 (1.489 uW), and the photoreceptor source was cut by
  39 nA (1.452 uW).

Layout
------

- **vsum on the MIM bottom plates.** The first drawing put vsum on the Metal5 bottom
  plates of C1 and C2, next to the vss dummy ring: 19.9 fF of wiring, 7.8 fF of it to
  vss. The extracted pixel read 196.7, 203.6 and 203.7 fA/rtHz at tt, ss_cold and ff_hot
  against 200, while the schematic read 190.3, 196.9 and 196.7 (``signoff run
  signoff/pixel.toml``). Fix: C1 and C2 take vsum on their top plates, joined in
  TopMetal1, with vin and vout on the bottom plates. The lower row of dummies stays on vss
  to shield vpr from the clock lines under it, the rest of the ring joins vin. vsum now
  carries 15.1 fF (8.3 fF to vpr, 2.5 fF to vss, 1.8 fF to vamp) and the extracted
  pixel reads 192.2, 199.2 and 198.5 fA/rtHz.
- **Residual of 32 to 45% on the extracted pixel.** The pixel bench run on the
  extraction (``benches/pixel.sp`` with the ``pixel`` instance in place of
  ``pixel_blocks``, ``signoff sim signoff/golockin_column.toml pixel --corner tt
  --samples 0``) read 31.9, 42.6 and 44.5% at 10, 50 and 200 nA against 0.03 to 0.1% on
  the blocks. The unmodulated buckets differed by up to 1.2 mV at out. Moving groups of
  the extraction's couplings to ground, one group a run, traced it to three causes:

  - Buckets 1 and 3 were drawn on the left, one above the other, and 2 and 4 on the
    right, so each pair that I or Q subtracts was an upper and a lower bucket. The lower
    sampling node crossed the upper bucket's gate lines (up to 155 aF to trk1 or trk2,
    55 aF to shr1). Fix: buckets 1 and 2 are on the left and 3 and 4 their mirror
    images on the right, so bucket k+2 sees the lines of phase k+2 as bucket k sees
    those of phase k, two quadrants later.
  - The top line of the demodulator's column bundle (shr4) coupled 78 and 91 aF to both
    lower sampling nodes, 4 um above it. Fix: a Metal3 vss strip between the bundle and
    the switches.
  - The OTA's held + input (vplus, on a 100 fF hold) coupled 28 aF to shr1. Each shr1
    pulse stepped vplus by about 0.3 mV, which the stage's noise gain of 9 put on vamp
    for the second half of quadrant 3, the window in which bucket 3 tracks. Fix: a Metal2
    vss strip between bucket 1's share gate line and the vplus riser (1.9 aF left). rst
    now climbs left of bucket 1's sampling node instead of crossing it.

  With the three fixes the extraction reads 8.9, 9.8 and 13.5% at tt (10, 50 and 200 nA),
  7.5, 7.6 and 10.8% at ss_cold and 12.1, 12.1 and 15.7% at ff_hot against 10%, and DRC, LVS and the
  extracted noise row still pass (``signoff run signoff/pixel.toml``). The remaining
  part has no single cause: grounding the couplings of vplus gives 6.4% at tt, of the
  bucket 3 nodes 4.1%, of the read lines to the buckets 8.7%. The residual and
  phase_variation rows are judged on ``pixel_blocks``, and ``pixel_layout`` stays in
  ``signoff/pending`` with these figures.
- **Column lines of the drawn pixel carried 65 fF each.** Every shared net had a Metal3
  line across the pixel and a Metal4 line from bottom to top at a pitch of 0.46 um, and
  Magic gives each switched line 30 fF to each neighbour (its sidewall rule at 0.26 um
  spacing) and about 5 fF to ground, 57 to 71 fF a pixel. The schematic benches put
  25 fF on each line for the whole column. The column bench on eight pixels of the
  reduced extraction (``layout/reduce_pex.py``, ``extracted`` set in a copy of the
  configuration, 715 s at tt) read a line-driver supply current of 2.08 uA against
  0.14 uA on the blocks, so 1.733 uW per pixel against the power row's 1.5 uW, and a
  phase variation of 24.0%. The energy that the lines draw in a frame, worked from the
  extraction's capacitors and the sequencer's pulses (each capacitor charged by the
  steps of the voltage across it), was 289 nW a pixel, which gives the same 1.93 uA.
  The power row leaves about 66 nW for it.

  Fix: the lines were redrawn. Each keeps its Metal4 riser from bottom to top, which
  joins the column by abutment, but its Metal3 reaches only its own taps, and only vdd
  and vss cross the cell, so columns placed side by side share the supplies alone
  (``layout/tile.spice`` now holds two columns of two pixels). trk 3 and shr 1, and
  trk 4 and shr 2, carry the same pulses, and trk 1 and shr 3, and trk 2 and shr 4,
  differ by one pulse at each end of a frame, so each pair is drawn side by side and
  the 20 fF between them is hardly ever charged. The four pairs and col_rst sit 2 um
  apart at the right edge. The other lines run at the minimum pitch between the right
  buckets' via stacks, with the bucket selects a track apart and only quiet lines over
  the bucket risers of buckets 3 and 4 (a bucket select 0.23 um beside bucket 4's riser
  coupled 196 aF to it). Along the bottom, the lines of buckets 1 and 2 cross under the
  gain stage on every other track, share lines lowest, and the lines of buckets 3 and 4
  run on the right only, each beside its twin. The line energy fell to 68.4 nW a pixel.
  ``layout/reduce_pex.py`` drops the coupling of an identical pair, and grounds that of
  a pair that differs at the frame's ends at 1/32 on both lines, and grounds the
  couplings between other lines on both, which draws the same charge, since their edges
  never meet.

  The column bench on eight pixels of the first redrawing (the ``pixel`` instance in
  ``cells/column.spice``, every line coupling kept, ``signoff sim ... column --corner
  tt`` in a copy of the configuration, 24 minutes) read 1.510 uW per pixel, 2.26 mV per
  1%, a phase variation of 8.3% and a phase error of 12.7 degrees, with the residual of
  that drawing (below). The column's own 25 fF on each line was still in that run,
  although inside the array the extraction carries the lines. With the present drawing,
  the column's line loads cut to the 5 fF from the drivers to the array and the reduction
  above, the column bench (KLU, below) reads 1.4986 uW per pixel at tt: the power row is
  met with 1.4 nW a pixel to spare. The same bench (``signoff sim
  signoff/golockin_column.toml column --corner CORNER``) reads phase errors of 1.68,
  2.60 and 1.42 degrees, 2.43, 2.22 and 2.55 mV per 1% and phase variations of 8.62,
  6.66 and 10.81% at tt, ss_cold and ff_hot. The phase variation at ff_hot misses the
  row's 10%: the unmodulated pixels read 0.14 mV there against 0.11 mV at tt, the
  drawn pixel's residual, which adds to each phase's vector. It stays in
  ``signoff/pending`` with the residual's attempts above.

- **Residual after the lines were redrawn.** The first redrawing read 13.7, 13.0 and
  13.9% at tt (10, 50 and 200 nA) on the reduced extraction. Bucket 3's share gate line
  coupled 20 aF to vpr and 18 aF to the gain stage's local inverter, and shr2, then the
  top line under the gain stage, 1.0 aF to vsum. Fix: a Metal2 vss strip mirrors bucket
  1's beside bucket 3's share gate line (2.3 and 6.0 aF left), and the lines of buckets
  1 and 2 took every other of the lowest tracks (nothing left on vsum). The pixel bench on the
  reduced extraction (the ``pixel`` instance in place of ``pixel_blocks``, ``signoff sim
  signoff/golockin_column.toml pixel --corner CORNER --samples 0``) now reads 5.1, 4.4
  and 5.2% at tt, 4.2, 4.1 and 4.7% at ss_cold and 7.5, 6.1 and 6.8% at ff_hot, within
  the row's 10%. The reduction reads about 1.5 points above Magic's own netlist (11.3
  against 9.8% on the earlier drawing). What is left has no single cause: at tt and
  50 nA, grounding the sampling nodes' couplings to the lines gives 8.8%, the buckets'
  and bus's couplings to the read lines 6.7%, and the gain stage's and photoreceptor's
  couplings to the lines 3.5%, so the parts partly cancel.

- **Magic's netlist writer hung** for more than 19 minutes on a layout with a Metal2
  spacing error. Once the error was mended, extraction took under a second.
- **A second ``gds write`` in one Magic session drops pSD** from cells already written, so
  each Magic run writes one top cell.
- **Generator vias on 0.15 um devices break M1.b, M2.b and V1.b**, so the script draws
  those devices without vias and adds its own. A cap_cmim over 30 um needs ``wmax 40 lmax
  40`` in the generator. Magic writes rppd and rhigh without EXTBlock and rhigh without
  nSD; ``layout/extblock.py`` adds them to the GDS.
- **Blocks cut from the pixel's script failed DRC and LVS alone.** With one script a
  block and each block checked on its own (``signoff run signoff/pixel.toml``), the
  follower and the photoreceptor broke M3.d (8 and 2 errors): a tap's Metal3 pad onto a
  line is under Metal3's minimum area once the pixel's line is not there. Each tap now
  draws a 0.57 um stub of its line toward the riser, inside the pixel's line. The OTA's
  degeneration resistors reached vdd only through the pixel's vdd lines, the gain
  stage's sample switch met the other rst gates only on the pixel's rst line, and C3's
  bottom plate reached vss only through the pixel's Metal5 bridge, so each block now
  draws those pieces itself. Every added piece lies on geometry the pixel already had:
  the pixel's extraction is byte-identical to the one before the split, and a
  layer-by-layer comparison of the flattened pixel and tile GDS shows no shape moved.
- **Bias block DRC.** Drawing the bias block (``layout/bias.tcl``) met M2.b on the larger
  generated devices, whose gate contact's Metal2 ends 0.2 um from the drain's (drain
  wires now start 0.1 um outward), M3.b between via pads on 0.55 um tracks (0.6 um pitch
  now), M2.b and V2.b where the pMOS generator puts its terminals 0.31 um further right
  than an nMOS of the same x (placement uses each device's own offsets), and EXTB.b and
  EXTB.c where the EXTBlock boxes of neighbouring rhigh instances at 0.48 um came
  0.08 um apart (1.0 um between instances now). Its start-up row first gave no value,
  since signoff supplies a bench only the cells it lists; the photoreceptor, gain stage
  and OTA schematics are in the configuration's ``[spice] include``.
- **Readout's wire estimate failed LVS.** The 150 fF column-wire estimate in
  ``cells/readout.spice`` is an ideal element, which LVS of the drawn readout refuses. It
  moved to the column bench's view (``benches/column_estimate.inc``) and to each bench
  that instantiates the readout, so
  every bench simulates the same circuit (the column bench at tt read the same 109
  measures before and after). The rppd from col to out stays and is drawn. The
  readout's first drawing was 128.4 um2 instead of 120, because ``hwire`` and ``vwire``
  run half a width past their ends; its rails are plain rectangles to the cell edge.
  col couples 0.27 fF to vbp_col next to the column source's drain strap.
- **First cut of the drawn column.** ``layout/column.tcl`` reads the finished GDS of the
  pixel, the bias block and the readout and the kit's standard cells, and places eight
  pixels mirrored about every shared edge above the bias block, the readout in the bias
  block's free upper corner, and a driver row at the top (DRC and LVS clean,
  ``signoff/column.toml``). ``cells/column.spice`` is now its LVS reference (``pixel``
  instances, devices only), and the column bench includes its own view of the column
  (``benches/column_estimate.inc``: the reduced pixels and the estimated loads), which
  read the same figures at tt before and after the move. LVS first refused the column
  while the readout held its wire estimate (an ideal element), and pex refused it until
  out was labelled on the readout's Metal2. The sixteen select lines at the array's
  0.46 um pitch held 2.4 pF, about 4.3 nW a pixel at two edges a frame against the 4.1 nW
  that the power row has left, so they run at 0.92 um (1.08 pF) in a Metal4 channel
  beside the array, which makes the column 83.7 um wide instead of the pixel's 68.84 um
  (the column_width row, pending). Magic keeps a date in the header of the column's GDS
  even with ``gds datestamp 0``, so a rebuilt column.gds differs from the last one; no
  bench reads it yet.

Shared lines
------------

Figures in this section come from single runs of ``signoff sim
signoff/golockin_column.toml column|pixel --corner tt`` on the reduced extraction with
every coupling to a shared line kept, while the design was changed; the rows' figures
are in ``doc/results.rst``.

- **Bias lines picked up the switched lines.** The four bias lines rose among the
  switched lines at the 0.46 um pitch and ran side by side in the tap band. Magic gave
  col 18.4 fF to vbn_ota, bsel4 6.7 fF to vbp_pr, rst 4.3 fF to vref_pr and 7.5 to 24 fF
  between bias lines, and a net 500 kHz phase-line component of 65 aF on vbp_pr and
  49 aF on vref_pr, mostly where the risers crossed the phase lines at the foot of the
  cell and passed the gate lines of buckets 3 and 4. ``layout/reduce_pex.py`` moved all of
  them to ground, so no bench saw them. With them kept, the column read an unmodulated
  residual of 2.7 mV. Fix: the reduction keeps every coupling to vcm, vref_pr, vbp_pr,
  vbn_ota and col. The bias lines now rise at the left edge, left of every phase line's
  tap, each between vss risers; vref_pr and vbp_pr rise through the photoreceptor's gate
  taps, vcm and vbn_ota reach their taps on Metal3 between vss lines, rst runs lowest in
  the band, a grounded strip from poly to Metal3 separates Mi's gate from bucket 2's
  track gate, and vcm climbs from the common-mode switch on Metal4. A vss fill around
  the left risers gives the bias lines back the capacitance their neighbours gave them.
  The extraction lists no coupling from a phase line to vref_pr or vbp_pr (each under
  1 aF), at most 11.2 aF of phase-line component on vbn_ota, at most 0.23 fF from a
  switched line to a bias line and 0.04 fF between bias lines. The switched lines'
  totals moved by -4 to +4%, and DRC, LVS and the layout fault still pass.
- **Every mirror copied the array's vbn_ota.** With col kicking vbn_ota by tens of mV in
  readout, vbp_pr and vbp_col followed. Fix: the bias block's diode (vbn_root, its
  ``iref`` node) stays inside the block and feeds the photoreceptor and column mirrors;
  the array takes vbn_ota through the 6.5 MOhm filter, which divides a kick by about 20
  against the diode's 1/gm. Before the layout fix this alone brought the column at tt
  from a phase error of 157 deg to 9.4 deg.
- **Power 1.512 uW in the steady-state frame.** The first frame after a 50 us held reset
  read 1.461 uW, the second 1.512 uW: the lines had not settled after 50 us, and the
  first frame has no readout before it. Fixes, each in the bias block or readout: the
  reference is 50 nA into one tail finger (the mirrors see the same current density), the
  column diode and the load reference branch run at about 50 nA instead of 70 nA, the vcm
  divider's units are 4.5 MOhm, and the column source is 0.55 uA. A column source of
  0.31 uA (W/L 4/4 against the 0.5/4 diode) read a read settling of 183 uV and a
  phase error of 5.4 deg at tt, from pixel 0's first read after integrate, so it went back
  to a short, small-gate device. Note that mirrors of unequal length do not scale with
  W/L here: XMC at 4/2 against a 0.5/4 diode carried about 0.75 uA, and a 0.5/2 device
  beside the diode carries 70 nA, not 50, from the higher VDS.
- **vcm needed several frames.** Each reset samples vcm onto every pixel's 100 fF hold.
  After a short held reset the holds sampled a line still rising from power-up, and at
  the next reset they pulled it down by a third of their error (vplus 0.30, 0.47 and
  0.52 V in frames 0 to 2 against 0.533 V). Fix: while rst_n is low a second divider of
  nine 55 kOhm units holds vcm at the same ratio; it draws 2.4 uA only then.
- **Start-up 47.7 us at ss_cold after the mirrors moved to the diode.** The array's line
  then charged through its filter from the diode and drew the reference away from it for
  several time constants, so every mirrored line crept. Fix: the filter of vbn_ota and
  those of vbp_pr and vref_pr are bypassed while rst_n is low; start-up read 34.8 us at
  ss_cold with rst_n held for 20 us and the 100 nA reference, and 45.9 us with the 50 nA
  reference (``make crossings``), which charges the diode and the array's line slower. Bypass switches alone do not settle the photoreceptor
  lines in microseconds: they slew from the 50 to 70 nA of their branches into about
  1.75 pF.
- **Stage railed in frame 0 after a 10 us held reset.** The photoreceptor still moved
  after the release, vamp railed at 1.2 V in frame 0, and the pseudo-resistor carried it
  into frame 1 (vamp drifted 10 mV there and the reset step was 31 mV instead of 1 mV).
  Held for 20 us, the column at ss_cold railed in frame 0 the same way; the buckets were
  still off vcm two frames later (0.956 V at out, 0.78 mV per 1%), since each bus reset
  in readout pulled vcm down by up to 50 mV and a reset of 4 us did not bring the
  stage back. The clocked benches and the start-up bench hold rst_n for 50 us.

- **Reduction against Magic's own netlist.** The column bench at tt was run once, outside
  CI, with Magic's netlist of the pixel (all 1191 capacitors, renamed ``pixel_drawn``) in
  place of the reduction in the run folder of ``signoff sim signoff/golockin_column.toml
  column --corner tt`` (a deck of that commit, which took its clock from a d_source),
  14.7 minutes against 10.2. Magic's netlist against the reduction: 2.461 and 2.459 mV
  per 1%, phase error 2.46 and 2.06 deg, phase variation 4.06 and 4.51%, unmodulated
  amplitude 0.076 and 0.074 mV, 1.4951 and 1.4961 uW a pixel, read settling 20.2 and
  20.7 uV, ripple on vbp_pr 5.2 and 6.4 uV. The reduction's figures are within 0.4 deg
  and 0.5 points of variation of the unreduced pixel.

- **A share switch that barely conducted at ss_cold.** In the whole run of 3cc2220
  (pixel bench on the drawn pixel with its neighbours' couplings), mismatch sample 9 of
  16 at ss_cold read a residual of 14.7% against 10%, and the next worst samples 8.2 and
  7.5%. The sample's waveforms (its run folder rerun with the buckets saved) showed
  bucket 3's share still 16% short of its end when the half period closed, a time
  constant of about 130 ns against 15 ns in sample 8. An unsettled share scales up the
  switch charge that the share leaves on Ci, and it differs from bucket to bucket. The
  minimum switches (0.15/0.13 um) pass the 0.48 V bucket level with a 1.08 V gate at
  ss_cold, about 0.1 V of overdrive, which a Vt draw of +2 to +3 sigma (28 mV sigma at
  that area) nearly removes. On the same draws, the share switches at 0.3 um gave 6.0%
  and all eight switches at 0.3 um 1.4%, while ff_hot sample 14 read 7.3% before and
  after and tt sample 4 6.4 and 6.6%. Fix: the track and share switches are 0.3/0.13 um
  in the schematic and the layout (DRC, LVS and the layout fault pass). The layout change
  reordered the extraction's devices, so every mismatch sample is a new draw. The 16 new
  samples read 3.0 to 8.1% at ss_cold, 2.6 to 9.1% at tt and 0.6 to 9.3% at ff_hot
  (``signoff sim signoff/golockin_column.toml pixel --corner CORNER --samples 16`` at
  19a43e4, before the clock gap of Benches and tools). The worst, sample 2 at every
  corner, is held by vamp itself: the line edges at the start of each track kick vamp
  up by about 2 mV, and the stage has not recovered when the track ends (0.8 to 1.0 mV
  left at tt), so each bucket samples a different remainder. Its buckets 1 and 3 end
  their tracks 0.21 mV apart at vamp, while the switches' own charge differs by 12 uV
  between them. The aim of 6% in every sample is missed for this reason.
- **Ripple probes followed the time step.** The pixel bench's vbp_pr ripple read 5.5 uV
  with a 20 ns maximum step and 31.6 uV with 50 ns, because the line's DC level times
  the cosine does not integrate to zero over unequal steps. Fix: each probe high-passes
  its line first (20 us, behind a voltage buffer that draws nothing), after which 20 and
  50 ns read 0.395 and 0.393 uV on vbp_pr and 8.49 and 8.46 uV on vref_pr (ss_cold,
  sample 1).

- **tile64 lost its operating point in two of six runs.** In the whole run of 3cc2220,
  tile64 stopped at tt and ss_cold, sample 1, on pixel 21 ("the front end of pixel N is
  not at the post-reset operating point"). The measured front end held its reset and
  common-mode switches at the open-switch gate level of ``benches/idle_level.inc``, set
  by a replica device with its own mismatch draw. Pixel 21's reset switch drew a
  threshold 115 mV above the replica's (0.581 against 0.466 V at tt), so it passed only
  picoamperes and leakage put vamp 46 mV above vsum; in pixel 6 the common-mode switch
  left the held + input 20 mV below vcm. The new bias block shifted every later draw,
  which is why it appeared then. Fix: both gates are at 0 V, as in integrate, and two
  1 GH inductors (across the reset switch, and from vcm to the + input) give the DC point
  that a reset leaves and are open at 500 kHz. The 30 mV check stays, and the bench also
  stops if the + input is more than 1 mV from vcm or the operating point fell back to a
  transient one. All six runs give a value (``signoff sim ... tile64 --corner C`` at
  8df0a93). The worst pixel at ff_hot reads 27 mV against the 30 mV bar: vcm sits 6 mV
  high from the leakage of the fast divider's open switches (about 0.8 nA), and the OTA
  adds about 11 mV.
- **The pixel bench's gain spread is mostly its bias draws.** The tile's gain sigma
  (2.0 to 2.9%) is about half the pixel bench's. Sample 7 of the pixel bench (the highest
  gain at every corner), rerun with mismatch in one block at a time, moved only with the
  bias block's photoreceptor source pair (XMn_pr, XMp_pr): 2.808 mV per 1% with mismatch
  there alone, 2.536 with none. That draw puts vbp_pr at 0.792 V instead of 0.761 V and
  the photoreceptor's Mt falls from 56 nA to 4.5 nA, which lifts the gain by 11%. A
  nominal front end under each sample's bias draw tracks the 16 pixel-bench gains with a
  correlation of 0.95 to 0.99. Seeds 1 to 16 spread vbp_pr by 15.2 mV, against 8.8 mV
  for seeds 17 to 80 and 9.3 mV in the tile, so with typical draws the pixel bench
  would read a gain sigma of about 1.9, 2.7 and 1.7% at tt, ss_cold and ff_hot. In a
  column the bias block is shared by its eight pixels, so this part of the spread is a
  column-to-column gain difference. The tile draws one bias block for each pixel.

Benches and tools
-----------------

- **CI time of the drawn pixel bench.** The pixel bench on the reduced extraction with
  its neighbours' couplings and three frames took 451 s at tt (``signoff sim ... pixel
  --corner tt --samples 0 --at iref=5e-8``), and its 57 runs would have taken over
  400 CPU-minutes. Most time points fall within 60 ns after each line edge, at steps of
  4 to 300 ps. The first stage of each sg13g2_buf_1 driver, a small node with fast
  edges, cost half the run, so the bench drives each line through the buffer's output
  stage (sg13g2_inv_1, the same two devices) from an inverting bridge: I and Q moved by
  under 0.3%. A charge tolerance of 1 pC (``chgtol``) took 45% more off and moved I and
  Q by under 0.2%; the column bench uses 100 fC, which moved its figures by under 0.3%
  against the default. Tried and dropped: a digital clock and rst_n from a d_source in
  place of the analog clock into a bridge (18% off the pixel bench, but the column bench
  at ss_cold stopped on "time reversal in Icarus Shim VPI", so the model bench went back
  to the analog clock too), an XSPICE d_osc clock (the same error), a 40 ns maximum step
  (0.13 mV on every reading), KLU (under 5%), trtol (no change), dropping the neighbours'
  photoreceptors (12%, but it unloads the lines), merging the resistor bars (4%) and
  slower bridge edges (none). The bench takes about 2.5 minutes a run at tt.
- **CI over 30 minutes and 200 CPU-minutes.** The whole run of 3cc2220 took 30.6 minutes
  and 200.3 CPU-minutes on 8 cores, two thirds of it in the pixel bench's 57 runs. Three
  savings, each checked on one run against the same deck without it:

  * A 50 ns maximum step in the pixel bench, against 20 ns, takes 16% of its time
    points off. It moves every reading by 23 to 35 uV alike, which cancels in I and Q:
    the gain moved by 0.07% and the residual by 0.08 points (ss_cold, sample 1). The
    40 ns step that was dropped earlier had been judged on the readings themselves. It
    needed the ripple probes high-passed (see Shared lines). In the column bench at tt
    the same step saved only 4% of the run and moved the phase error by 0.11 deg and the
    amplitude by 0.15%, so the column bench keeps 20 ns. A charge tolerance of 1 pC in
    the column bench (against its 100 fC) took 33% off the run at tt but moved the phase
    error by 0.19 deg and the phase variation by 0.10 points, and was dropped too.
  * The clock stops in the held reset from eight periods after 1 us until eight periods
    before start (``benches/sequencer_drive.inc``), 5% fewer time points, and no reading
    moved by more than 3 uV.
  * The model bench's transistor pixel drives its lines through the buffers' output
    stage with a 1 pC charge tolerance, as the pixel bench does, which took about a
    third off it although it now runs three frames (see Model).

- **CI time after the savings.** The whole ``.ci/run`` on a clean clone with an empty
  HOME took 26.8 minutes and 186.0 CPU-minutes on 8 cores at cea5e25, within the aims of
  30 and 200, with the same figures as the run at 72049fa that ``doc/results.rst`` is
  written from. That run took 33.2 minutes and 232.7 CPU-minutes (and 18f9803, with
  other jobs on the machine, 37.0 and 236.8). The savings above hold on one run against
  the same deck at the same time, but the machine's own speed moved between runs: the
  run folder of mismatch sample 9 at ss_cold from the whole run of 3cc2220, rerun
  unchanged at the time of the 72049fa run, took 186.6 s against the 155.5 s that run had
  logged, and the pixel bench's runs averaged 167 s at 72049fa and 129 s at cea5e25. The
  time goes as before: the pixel bench's 57 runs (122 CPU-minutes at cea5e25), the
  column bench's three runs (38), and the model bench with its fault rerun. The remaining
  levers change fidelity and were not taken: a 1 pC charge tolerance in the column
  bench (0.19 deg of phase error) and a looser reltol.

- **Pixel bench with one pixel on the bias lines.** The pixel bench hung one pixel on the
  shared bias lines, so they settled after power-up faster than in the column. It now
  carries the seven other pixels' photoreceptors, OTA tails and common-mode samples on
  vbp_pr, vref_pr, vbn_ota, vcm and rst, and each pixel line carries the switch gates of
  the seven (run with seven full photoreceptors and gain stages). At ss_cold frame 0 then
  reads 24 mV lower at out than frame 1, so a shared line still settles into frame 0
  there, and the residual at 10 nA rose from 0.12% to 0.53%. The I/Q figures hold. The
  line that settles was not identified.

- **Extracted pixel too slow for the column and mismatch runs.** With the pixel's layout
  key in the column configuration, one run of the pixel bench took 4 min 13 s at tt
  against about 1.5 min on the schematic, and the column bench with eight extracted pixels
  (about 1230 capacitors each) had not finished after 40 minutes at any corner, against
  5.5 minutes on the schematic (``signoff sim signoff/golockin_column.toml column``). The
  column and pixel benches now use ``pixel_blocks`` (``benches/pixel_blocks.inc``), the
  pixel's blocks with the wire loads that the extraction shows on vpr, vsum and vamp. The
  noise bench and ``signoff/pixel.toml`` simulate the extraction. The amplitude row is
  therefore judged on the blocks, not on the extracted pixel, and ``pixel_layout`` stays
  in ``signoff/pending``. With the lines redrawn, the reduced extraction took 24
  minutes for the column at tt when every line coupling was kept, and did not finish in
  40 minutes at any corner once the line couplings were dropped or grounded (three runs
  at once). Fix: the column deck selects KLU (``.option klu``), which ran the same
  column at tt in 7.5 minutes against more than 40 with the default solver. The pixel
  bench gained 6% from it, so the time went to the eight pixels tied together by the
  shared lines. The column bench now simulates the reduced extraction at every corner;
  the noise bench keeps the default solver, which KLU breaks.
- **C2 fault not caught with the reduction named as the pixel's extraction.** With
  ``extracted`` set to the reduced netlist in the column configuration, the whole run
  ended SIGNOFF FAIL: signoff checks that an extraction named there matches the
  schematic, the C2 fault doubles C2 in the schematic, so the model bench gave no value
  and the fault did not turn model_agreement from pass to fail. Fix: the configuration
  names no extraction of its own, so the noise and model benches simulate Magic's
  netlist as before, and ``layout/reduce_pex.py`` writes the reduction as the subcircuit
  ``pixel_drawn``, which the column deck includes. The whole run then ended SIGNOFF OPEN
  (phase variation at ff_hot and headroom) and SIGNOFF PASS (pixel), with every planted
  fault caught, in 39.9 minutes and 225 CPU-minutes. Most of the time goes to factoring the matrix: the first 80 us of the
  pixel deck took 86.7 s on Magic's netlist (20.9 s of it factoring) against 42.5 s on
  the blocks (1.1 s), with the same number of time points. Moving the couplings under
  50 aF or under 200 aF to ground cut the run (253 s against 382 s for Magic's netlist,
  three runs sharing the machine) but moved the residual of the first drawing from 32 to 45% to 46 to 77%
  (under 50 aF) and 2.6 to 5.0% (under 200 aF), since it comes from couplings of 20 to
  200 aF to the switched lines. ``layout/reduce_pex.py`` keeps every coupling between a signal net and
  a switched line and those of 50 aF and more between signal nets, and moves the rest to
  ground on both nets (383 of 1228 capacitors stay couplings). One pixel bench run on it
  took 196 s against about 370 s on Magic's netlist, and read 11.3% residual at tt and
  50 nA against 9.8%.

- **Noise bench operating point lost at ss_cold.** With the follower reset moved to the
  bus, the unselected follower gate had no DC path, gmin and source stepping failed, and
  the transient fallback left vcm at 0.24 V. The bench's guard printed no figure. Fix:
  the pixel select's access switch sits at the open-switch level too.

- **d_cosim vector order.** The first column run held every line low because d_cosim
  takes the bits of a vector most significant first, so clk and rst_n were swapped. The
  decks list every vector from its top bit.
- **Noise bench without an operating point.** With only trk1 closed, the floating
  buckets stopped the operating point, ngspice fell back to a short transient, and
  .noise ran with vamp railed at 1.16 V (318 fA/rtHz). Fix: the bench closes every track
  and share switch, so each node has a DC path.
- **Noise bench railed with one bucket tracking.** With only trk1 closed and the other
  switches at 0 V, the bucket nodes and vsum hung on picoampere leakage and on gmin, so the
  operating point failed and vamp railed. Fix: every open switch (and rst) is held at the
  level where a replica switch with its source at 4/9 vdd conducts 5 pA, about 5 GOhm of
  channel. The replica is decoupled, since its noise otherwise reached vsum through the
  gain stage's local inverter (117 fA at ff_hot). The reset switch's channel adds 7.6 fA
  at tt, which the figure keeps. The bench prints vamp, vsum and vcm and gives no noise
  figure unless vamp and vsum sit within 30 mV of vcm.
- **Operating point with eight pixels at ss_cold.** With eight full pixels on the bias
  lines, gmin stepping failed at ss_cold although one, two or four pixels converged.
  ``.option rshunt=1e13`` with a starting guess at 4/9 vdd on every vamp and vsum
  converges at every corner and at 10, 50 and 200 nA. pr_loop and gain_loop use the same
  means. In gain_loop and noise the gain stage's local inverter sits near its trip point
  with rst at the replica level and draws crowbar current, so neither bench measures power.
- **Column netlist not included.** The column deck must include its view of the column
  itself (``benches/column_estimate.inc``), since the column is not a listed cell.

Corners
-------

The first whole run (``signoff run``, schematic) met every row at tt but failed at the
extreme corners:

- **ss_cold, column output at the rail.** vref is two stacked nMOS diodes and reads
  0.45 V at tt, 0.57 V at ss_cold and 0.30 V at ff_hot. At ss_cold the buckets sit at
  0.57 V, the 0.5/0.3 um follower needs 0.48 V of source-gate voltage, and col reads
  1.04 V at 1.08 V, so the column source has no headroom. The column amplitude fell to
  0.03 mV and the gain sigma read 0.93.
- **ff_hot, reset step bleeding off during integrate.** The reset switch left about
  7 mV on vamp, and the 0.5/0.5 um pseudo-resistor (0.6 GOhm at 70 C) bled it off with a
  15 us time constant. The buckets then averaged a decaying ramp at four phases, which
  gave a residual of 62% at 200 nA and a phase error of 178 degrees in the column.

Crossed corners
---------------

``make crossings`` (``signoff run signoff/crossings.toml``, schematic, outside CI) reruns
the shortest bench of each block at ss, 1.08 V, 0 C (ss_cold), ff at 1.08 V and 70 C, ss at
1.32 V and 70 C, ff at 1.32 V and 0 C, and tt with the resistors and capacitors at their
slow and fast corners. It was run again at c1512fe, on the design with the 0.3 um bucket
switches, the redrawn bias lines, the bypassed bias filters and the 50 nA reference (the
pixel bench there is the drawn pixel with its neighbours' couplings, 50 ns maximum step).
It took 12.1 minutes and 50 CPU-minutes, and ended SIGNOFF FAIL with the same two rows
missed as the first time:

=========================== ======= ========== =========== ============ ======== ========
Figure                      ss_cold ff 1.08 V  ss 1.32 V   ff 1.32 V    tt, R C  tt, R C
                                    70 C       70 C        0 C          slow     fast
=========================== ======= ========== =========== ============ ======== ========
headroom (mV, worst)        57.3    45.5       133.3       129.8        91.0     132.8
noise (fA/rtHz)             196.6   201.7      200.5       183.5        190.3    191.0
pr_loop (deg, worst)        48.9    60.2       58.3        48.0         54.2     50.3
gain_loop (deg)             118.6   127.9      124.3       121.0        120.8    122.0
startup (us)                31.0    15.0       25.6        16.3         24.0     19.4
pixel amplitude (mV per 1%) 2.26    2.77       2.57        2.56         2.52     2.62
residual (%, worst)         4.57    3.71       3.68        4.24         4.30     3.36
=========================== ======= ========== =========== ============ ======== ========

The headroom miss at ff, 1.08 V, 70 C is the OTA input pair: the low supply puts the
mirror node low while the fast corner's threshold keeps the tail high. The noise misses
are under 1% over the limit at the two hot crossings. Both stay in ``signoff/pending``.
The attempts on headroom (a narrower Mfb or Mamp, under Photoreceptor) cost noise, which
has no margin at these corners either, and more OTA current costs power, which has under
1% of margin at tt.

Sequencer flow
--------------

The sequencer (``rtl/sequencer.sv``) goes through the stock ORFS flow for ihp-sg13g2
with sg13g2_stdcell, from ``flow/config.mk`` and ``flow/sequencer.sdc``. The
``flow`` command bench runs ``tclsh flow/run.tcl``, which builds in ``$SIGNOFF_DIR/orfs``
(or in a fresh ``mktemp`` folder when run by hand) on at most three cores, and then
times the routed netlist in OpenSTA with one Liberty corner loaded in each session, the
flow's SPEF, and ``set_timing_derate -early 0.95 -late 1.05``. Synthesis gives 172
cells, 44 of them sg13g2_dfrbpq_1 (3348 um2, 31% of the core).

Flow settings:

========================= ============================ ==========================================
Variable                  Value                        Reason
========================= ============================ ==========================================
CORNERS                   slow fast                    Repair sees both kit corners (1.08 V,
                                                       125 C and 1.32 V, -40 C).
CTS_CLUSTER_SIZE          8                            Liberty's fanout limit of 8 holds on the
                                                       clock tree too.
CTS_BUF_DISTANCE          100                          The root also needs buffering for the
                                                       fanout limit.
SKIP_CTS_REPAIR_TIMING    1                            Repair runs in ``flow/post_cts.tcl``
                                                       after the SDC is read again with
                                                       ``::clock_tree_built`` set.
HOLD_SLACK_MARGIN         0.1 ns                       Margin for the derate, which the flow
                                                       does not apply.
MAKE_TRACKS               0.48 by 0.42 um, Metal1-5    The platform's tracks miss the cells'
                                                       grid.
FASTROUTE_TCL             layer adjustment 0.3         Used with the tracks above.
PLACE_PINS_ARGS           no pins left or right        See the routing failure below.
FILL_CELLS                sg13g2_fill_1 to _8          No decap cells after routing.
========================= ============================ ==========================================

Constraints:

- The clock is 500 ns with 0.25 ns of setup and 0.05 ns of hold uncertainty. Paths
  between the rising-edge and falling-edge registers have half a period, and they are
  timed so, with no exception.
- rst_n is taken as released by a rising-edge register of the same clock, 0.1 to 25 ns
  after the edge. Once the tree is built the budget counts from the clock at one of the
  sequencer's own rising-edge registers. This gives removal checks on the rising-edge
  registers and recovery checks half a period later on the falling-edge ones.
- Every line must settle within 25 ns of the edge that moves it, so the output delay
  is 225 ns against both clock edges, and 0 ns for hold.
- Inputs are driven by sg13g2_buf_4. Each output carries 10 fF, one column driver
  (sg13g2_inv_1 or sg13g2_buf_2 at about 3 fF) and its wire.

Failures met:

- **Falling-edge output budgets lost.** The ``-min`` output delay was first set without
  ``-add_delay`` and replaced the ``-clock_fall -max`` one, so the flow's written SDC
  held posedge-launched lines only to the next rising edge. Fix: ``-add_delay`` on every
  delay after the first.
- **Routing took 19 iterations for one spacing error.** The clock pin was placed on the
  left edge 0.1 um from a via stack of the core ring on Metal3, and the clock's
  non-default rule (0.42 um spacing) could not keep clear of it. Detailed routing took
  44 s of an 87 s run. Fix: pins on the top and bottom edges only, where the ring
  carries nothing below TopMetal1. Routing now ends clean after four iterations.
- **OpenSTA's violation counters crash.** ``sta::max_slew_violation_count`` and its
  siblings end ``sta`` with a segmentation fault in this build. The bench writes
  ``report_check_types -violators`` to a file and fails if the file is not empty.

Figures from ``signoff sim signoff/golockin_column.toml flow``:

============================ ===== ===== ===== =========
Figure                       slow  typ   fast  Bench
============================ ===== ===== ===== =========
setup slack (ns)             23.67       24.30 23.67
hold slack (ns)              0.387       0.134 0.134
routing violations                             0
power (uW)                   5.55  6.79  8.22  8.22, 6.79
============================ ===== ===== ===== =========

These are the figures after the falling-edge registers were made to wait for the first
rising edge after reset (see below). The typical power (1.2 V, 25 C) is a separate
OpenSTA run of the routed netlist with the typical Liberty and the same activity, printed
as ``power_typ_uw``, since the column's power row is at the typical corner.

The worst setup path is an output (``sel[7]`` settles 1.04 ns after the rising edge at
the slow corner, against 25 ns). The half-period paths keep 247 ns (``period[3]`` to the
falling-edge register ``track_fall[1]``), and the rst_n recovery checks 223 ns. The worst
hold path is ``period[2]`` to ``bsel[0]`` at the fast corner, and the rst_n removal
checks keep 0.31 ns. No hold buffer was needed. The power figure is the flow's final report at the
fast corner, the larger of the two, with OpenSTA's vectorless default activity (the clock
at 2 MHz and 0.1 transitions a clock period on inputs, propagated through the logic).
Most of it is the registers' clock power.

The run took 73 s (64 s user and 12 s system CPU time). The bench sees one core under
``signoff sim`` and runs the flow on it. By hand on three cores (``tclsh flow/run.tcl``)
it took 69 s (78 s user), since routing is no longer the long step.

- **trk and shr dropped for a period after reset.** The falling-edge registers left
  reset at the first falling edge after rst_n rose, before the rising-edge side had
  clocked, so they decoded the reset value of period (the frame's last period, in
  readout) and every trk and shr fell for one period in the middle of the reset. The
  sequencer testbench did not see it, since it released rst_n after a falling edge. Fix:
  the falling-edge registers hold their reset values until a rising-edge flag shows that
  the rising-edge side has clocked. The testbench now releases rst_n 10 ns after a
  rising edge, as the SDC assumes, and fails if a track or share opens while rst is high
  after all were closed; it failed on the old RTL.

Not covered by this bench:

- Parasitics are the flow's single OpenRCX extraction at nominal RC. The 5% derate is
  the only margin for wire variation.
- The GDS gets no KLayout DRC or LVS here. The flow's ``make lvs`` fails as installed.
- Power is vectorless, not from a simulated frame.
- The SDC assumes that rst_n is released after a rising edge. The column bench releases
  it 0.15 to 0.5 ns before a falling edge, which Icarus accepts but which would break
  the recovery time of the falling-edge registers in silicon.

Recorded attempts at missed limits
----------------------------------

Corner rows (function, amplitude, phase variation, gain sigma, residual at ss_cold and
ff_hot):

1. Pseudo-resistor at L = 2 um and a half-size dummy switch on vsum driven through a
   local inverter: residual at ff_hot and 200 nA fell from 62% to 9.0% (pixel bench,
   nominal). Kept.
2. Follower widened to 8/1 um and the column source to 16/2 um for headroom at ss_cold:
   the pixel bench at ss_cold still read bucket 1 up to 50 mV high (residual 32%), and
   the column at tt lost its settling (amplitude 21 mV, unmodulated pixels 3.1 mV).
   Reverted.
3. A common-mode line of its own, vcm = 4/9 vdd, sampled onto each OTA's + input in
   reset, with vref_pr left to the photoreceptor (see Common-mode line). With it and the
   follower and sequencer changes above, every column and pixel row is met at ss_cold and
   ff_hot on the schematic. Kept.

Noise (limit 200 fA/rtHz at 500 kHz):

1. First complete run: 204.9 fA/rtHz at tt, 203.7 at ss_cold and 209.6 at ff_hot, with
   the bias lines filtered by 2.2 MOhm into 2.4 pF. Mfb gives 125 fA, the OTA 135 fA
   (pair 73 and 72, mirror 57 and 47), the photoreceptor amplifier 75 fA.
2. OTA mirror narrowed from 0.3/5 um to 0.15/5 um to lower its gm: 204.4 fA at tt,
   427 fA at ss_cold, where the pair left saturation. Reverted.
3. Bias filters moved to 3 MOhm into 1.35 pF for the start-up row: 206.2 fA at tt,
   204.1 at ss_cold, 212.7 at ff_hot. The row stays open. The next step is an OTA with
   a lower-noise load, since the pair and its mirror carry 135 fA of the total.
4. Noise bench reworked (one bucket tracking, eight pixels on the lines, post-reset DC
   point): 194.2 fA/rtHz at tt, 203.3 at ss_cold and 196.6 at ff_hot with the first cut's
   blocks. Per device at tt: Mfb 124.8, Mamp 74.2, OTA pair 71.8 and 70.1, mirror 55.5
   and 44.9, Mi 21.6, RL 20.9, Mt 15.7, XMref 9.1, vcm divider 9.0.
5. Degenerated mirror, leaner bias branches, source at 3/4 um: 189.9 fA/rtHz at tt, 196.5
   at ss_cold and 196.2 at ff_hot. The row is met at every corner. At tt the largest
   contributors are Mfb 124.8, Mamp 76.1, XM2 72.6, XM1 70.6 and XR4 34.4.

The shared lines together gave about 16 fA at tt (vcm divider 9.1, XMref 7.3, XR_ota
5.7, the vbp_pr chain about 7.7, the vref_pr chain about 4.5), above the 10 fA that the
budget allows them. Since the OTA samples vcm in reset, the vcm line no longer appears
in the breakdown, and the rest still give about 13 fA (XMref 9.5, XR_ota 7.3, XR_pr 4.9,
XMp_pr 4.2 at tt). The sample adds its own: the tail XM5 (23.6 fA, its noise now reaches
the held + input through the pair) and XM12 (9.5 fA, the bench's GOhm open-switch path,
which the circuit does not have in operation). A 400 fF hold capacitor took only 1.5 fA
off the total, so it stays at 100 fF.

6. Source cut to 2.7/4 um and a 3/1 um input pair: 190.3 fA/rtHz at tt, 196.9 at ss_cold
   and 196.8 at ff_hot. At tt the largest contributors are Mfb 124.8, Mamp 77.3, XM2 68.5,
   XM1 68.2 and Mi 38.1. The pixel is still to be extracted, which adds a few fA, so the
   schematic figure should reach about 190 at every corner. It does not yet at ss_cold
   and ff_hot.
7. Degenerated source with vref_pr at half current (see Photoreceptor): 189.2, 195.0 and
   198.2 fA/rtHz at 1169 nA a pixel, with pr_loop and start-up missed at ss_cold. Not kept.
   With 92 um source resistors, Mi at 2.75/4 um and RL at 1000 um it read 187.4, 193.6 and
   195.4 fA/rtHz, but at 1195.8 nA a pixel and with 33.6 mV for Mi at ss_cold and 10 nA.
8. The drawn pixel, extracted (``signoff run signoff/pixel.toml``, and the column
   configuration's noise bench on the same extraction): 196.7, 203.6 and 203.7 fA/rtHz
   with vsum on the bottom plates of C1 and C2, then 192.2, 199.2 and 198.5 with vsum on
   the top plates (see Layout). The row is met at every corner, with under 1 fA/rtHz of
   margin at ss_cold.

Headroom (project row, at least 50 mV of VDS - VDSsat; the only case under it is Mamp at
ff_hot and 10 nA, where vpr sits at 0.17 V):

1. Mfb at 0.6/0.2 um instead of 0.8/0.2 um raises vpr by about 10 mV: 55.9 mV, but the
   noise rose by 1.6 fA/rtHz at tt (193.1, 200.1 and 199.5 at tt, ss_cold and ff_hot,
   with the 2/1 um input pair). Not kept.
2. Mamp at 5/0.4 um: 56.7 mV, and 4.5/0.4 um: 63.1 mV. Both raise vpr at ss_cold, where
   the source Mi then loses its margin, and both cost noise at ff_hot. Not kept.
3. Mfb at 0.6 or 0.7 um with Mamp at 5 or 5.5 um, with the 3/1 um pair: 53.4 to 58.8 mV,
   with 57.3 mV at ss_cold and pr_loop 49.9 to 51.0 degrees there, but 191.4 to 192.9
   fA/rtHz at tt and 198.1 to 199.9 at ss_cold and ff_hot, against 190.3, 196.9 and 196.7
   without the change. Not kept, since the noise row is the specification's and has the
   extraction still to absorb. The headroom row stays open with 43.6 mV.

Residual on the extracted pixel (``pixel_layout``; pixel bench on Magic's netlist, tt,
50 nA unless stated):

1. Buckets redrawn as mirror pairs, 1 and 2 left and 3 and 4 right (see Layout): 31.9 to
   44.5% over 10 to 200 nA became 35.8 to 49.0%. Bucket 3 still read about 1.5 mV high
   although it had moved from the lower left to the upper right, so the step followed
   the phase and not the place. Kept for the symmetry.
2. Ground strip above the column bundle and rst rerouted around bucket 1's sampling
   node: shr4 to the lower sampling nodes fell from 78 and 91 aF to 6 and 17 aF, rst to
   bucket 1's from 70 to 27 aF. Kept.
3. Ground strip between shr1 and the held + input: 9.8% (8.9% at 10 nA, 13.5% at
   200 nA), 7.6% at ss_cold (10.8% at 200 nA), 12.1% at ff_hot (15.7% at 200 nA). Kept.
   The row is still missed on the extraction at 200 nA and at ff_hot.

Power (pixel's photoreceptor and OTA supply current plus an eighth of the bias block,
iref included, tt, post-reset operating point): 1245.2 nA before the first rework
(photoreceptor 497.6, OTA 679.5, bias 544.6 over 8), 1202.4 nA after it (470.9, 680.1,
411.5 over 8), and 1171.8 nA with the 2.7/4 um source (432.1, 688.3, 411.5 over 8). The
column bench has not been rerun for this figure.


Supply rejection and demodulated noise
--------------------------------------

Two benches look at the pixel beyond the noise row. Neither has a row, so their figures
gate nothing. Both freeze pixel 0 as the noise bench does (trk1 and shr3 closed, the other
lines at the open-switch level of ``benches/idle_level.inc``, a 10 TOhm ``rshunt``, a
starting guess at 4/9 vdd), hang the seven other pixels in reset on the bias lines, run
at 50 nA on the extracted pixel, and give figures only when vamp and vsum sit within
30 mV of vcm.

**Supply rejection** (``benches/psrr.sp``, AC at 500 kHz on transistors). We run the
photocurrent at 1% of its DC value, then a 1 V AC source on vdd alone, then on vdd_logic
alone. The figure is the ripple amplitude that moves vamp as much as a 1% modulation::

    psrr.SUPPLY_mv_per_pct = 1000 |vamp(1%)| / |vamp per volt of ripple|

The supply paths are modelled as follows:

- vdd feeds the photoreceptor, the OTA, the bias block, the readout and the gain stage's
  local inverter (XM10, XM11), which runs from vdd and not from vdd_logic.
- vdd_logic reaches the pixel only through the lines that are high. They are driven by a
  kit ``sg13g2_buf_1`` on vdd_logic and carry 0.9998 V/V of its ripple. The open lines,
  which the column holds at vss, stay at the ripple-free replica level. Only the lines that
  are high in the second half of quadrant 1 are covered, and the other phases were not run.
- The bias reference is the bench's ideal current source and carries no ripple.

At the open-switch level the local inverter can sit near its trip point, where it passes
the vdd ripple to the dummy switch on vsum with a gain of up to 5.7 (ff_hot), while in
integrate rst is low and rst_n follows vdd one to one. The bench therefore runs a second
pass with rst of pixel 0 at 0 V and the post-reset DC point held by two 1 GH inductors
(vcm to the held + input, vamp to vsum), which are open at 500 kHz. This pass is the
better model of integrate, and it differs from the first by 2% or less at tt and
ss_cold and by 9% at ff_hot.

========= ============ ========== =========== ============ ============ ===============
Corner    vamp, 1%     vdd        vdd         vdd, rst low vdd_logic    vdd_logic
          (uV)         (mV/V)     (mV per 1%) (mV per 1%)  (mV/V)       (mV per 1%)
========= ============ ========== =========== ============ ============ ===============
tt        1481.9       558.5      2.65        2.61         3.93         377
ss_cold   1316.6       546.5      2.41        2.36         4.61         286
ff_hot    1579.2       594.5      2.66        2.88         2.62         602
========= ============ ========== =========== ============ ============ ===============

The pixel rejects vdd poorly at 500 kHz. About 2.4 to 2.9 mV of ripple on vdd at the
modulation frequency equals a 1% modulation, while vdd_logic needs 0.29 to 0.60 V. A run
at tt with extra probes (not kept in the bench) traced most of it to the photoreceptor:
vpr carries 70 mV/V, because vbp_pr follows vdd at only 0.79 V/V and the source Mi's VSG
takes the rest, and t carries 0.45 V/V. vbn_ota carries 0.19 V/V, vref_pr 0.11 V/V and vsum
29 mV/V. No limit of the specification covers supply rejection, and the circuit was not
changed for it.

**Demodulated noise** (``benches/noise_iq.tcl``, a model estimate from .noise on
transistors). ngspice's .noise cannot see the sampler, so we take the spectrum S(f) of
bucket 1's sampling node s1 with its track switch closed, from 500 Hz to 5 GHz at 20 points
a decade, and fold it with the sampler's weights in ``tcl/demod_noise.tcl``. The spectrum
holds vamp's noise filtered by the track switch and the switch's own kT/Cs.

Bucket k samples s_k at the end of quadrant k, and each share sets b = (1 - alpha) b +
alpha s. After N = 32 cycles the sample of cycle n weighs alpha r^(N-n), with r = 1 - alpha
and w_n = r^(N-n). I = b4 - b2 subtracts samples half a modulation period apart, so its
transfer from s1 is::

    |H(f)|^2 = alpha^2 (2 - 2 cos(pi f/f0)) (1 - 2 r^N cos(2 pi N f/f0) + r^2N) / (1 - 2 r cos(2 pi f/f0) + r^2)

The first bracket blocks even harmonics of f0 = 500 kHz and passes odd ones, and the
second is a comb with a peak of (sum w)^2 at every harmonic. Q has the same transfer. The
estimate is::

    G = 2 alpha sum(w)                               I per volt of an in-phase sinusoid at f0
    B = f0 sum(w^2) / (sum w)^2                      noise bandwidth, both sidebands
    channel = integral of S(f) |H(f)|^2 df           500 Hz to 5 GHz
    kT/C = 2 (r^2N kT/Ci + alpha sum(w^2) kT/Ci)     reset and share, buckets 4 and 2
    i_n = sqrt((channel + kT/C) / (G^2 B)) / Zt      Zt = |vamp / Iph| at f0

B is 20.9 kHz, against f0/N = 15.6 kHz for a plain average of 32 cycles. Together with the
track's kT/Cs, the reset and share parts give exactly kT/Ci on every bucket, whatever N.
Above 32 MHz the code takes the density as straight over each 1 MHz period of |H|^2. Cs
and Ci come from AC probes of the kit's cap_cmim at the drawn sizes at each corner (101,
111 and 91 fF, alpha 0.063). The estimate assumes that:

- the frozen pixel's noise is stationary, although the track load moves between buckets
  and vamp is unloaded for half of every quadrant;
- each bucket samples at the end of its track, with the track switch's settling in S(f);
- the buckets' parasitic capacitance does not change alpha or kT/C.

It leaves out the follower and readout noise of the reads, switch charge and the
photocurrent's shot noise. The kT/C that the end of reset leaves on the held + input and
on vsum is common to the four buckets and cancels in I and Q. The bench's GOhm open-switch
paths stay in S(f), as they do in the noise row.

======== =========== ======== ========= ========= ============== ============
Corner   Spot        Folding  Channel   kT/C      Total (model)  I at vamp
         (fA/rtHz)            (fA/rtHz) (fA/rtHz) (fA/rtHz)      (uV rms)
======== =========== ======== ========= ========= ============== ============
tt       192.3       2.76     319.1     71.6      327.1          140.1
ss_cold  199.5       2.37     306.9     73.4      315.5          120.1
ff_hot   198.5       2.87     336.1     75.7      344.5          157.3
======== =========== ======== ========= ========= ============== ============

The spot column is S(f0) referred to the photodiode straight from .noise, and it reads up
to 0.15% above the noise row because s1 adds the track switch's noise. The channel, kT/C
and total columns are the model estimate, printed as ``noise_iq.channel_fa_rthz_model``,
``noise_iq.ktc_fa_rthz_model`` and ``noise_iq.in_fa_rthz_model``. Folding is the channel part's power
over the spot's, which the odd harmonics at 1.5 and 2.5 MHz raise because the pixel keeps
its noise nearly flat to about 1.5 MHz. "I at vamp" is the noise of I (or Q) divided by G,
to compare with a 1% modulation of 1.48 mV at vamp (tt), so a single frame resolves about
0.09% of depth. The top decade of the sweep carries 0.06 to 0.6% of the channel variance,
and a direct sum over the sampling instants, run once outside the bench on the tt
spectrum, gave 319.12 fA/rtHz against 319.13.

The figures came from ``signoff sim signoff/golockin_column.toml psrr --corner CORNER``
(14.1, 15.5 and 10.3 s at tt, ss_cold and ff_hot) and ``signoff sim
signoff/golockin_column.toml noise_iq --corner CORNER`` (7.5, 7.5 and 5.9 s).
``make tcl-test`` runs ``tests/test_demod_noise.tcl``, which checks the gain against a
sinusoid sampled in the time domain, the closed form of |H|^2 against a direct sum, white
spectra whose folded answer is known (ten odd harmonics to 10 MHz, one between 1 and 2 MHz,
a hundred to 100 MHz), the kT/C sum, and records that are missing, garbled, unordered or
empty. Not run: other frozen phases, 10 and 200 nA, mismatch samples, the crossed corners,
and the whole configuration with ``signoff run``.

Model
-----

The real-number model is ``model/pixel.sv`` (one pixel) and ``model/column.sv`` (eight
pixels and the column output), run by Icarus with ``-g2012``. ``model/column_tb.sv``
drives the column from ``rtl/sequencer.sv`` on a 2 MHz clock through an unmodulated
frame and a 1% frame, and prints each reading as its bucket select ends. The pixel
follows the circuit block by block:

- The photoreceptor turns ln(Iph/iref) into vpr with a conversion in volts per e-fold
  and one pole.
- The gain stage holds vamp at vcm in reset and keeps vpr as rst falls. In integrate
  vamp moves by the closed-loop gain times the change of vpr, through one pole. The
  gain carries the stage's finite loop gain, which is only about 1.4 at 500 kHz, so it
  is near 4.6 rather than 8.
- When a track starts, Cs brings its difference from vamp onto vamp, and the loop takes
  it back with a slow tail, so part of it is still on Cs when the track ends
  (TRACK_SETTLE is the share removed). A share moves Ci by ALPHA times the difference
  between Cs and Ci. With both switches closed, as in reset, Ci follows vamp.
- The follower maps the selected bucket to the column output with a gain and an offset
  that include the charge sharing with the bus and the column readout. The column
  output is the selected pixel's, and vdd with none selected.

The model leaves out the pseudo-resistor's leak, the switches' charge and the clock
edges on vamp (common to the four buckets, so they cancel in a gain per 1%), noise and
mismatch. GAIN_SCALE and OFFSET_V of the pixel are there for the 64-pixel tile.

Parameters
~~~~~~~~~~

``benches/model.tcl`` (the ``model`` bench) makes three short block runs at the corner
of the run through signoff's header and netlist, on the schematic blocks. Each run carries
the extracted pixel's capacitance on pd, vpr, vsum, vamp, the buckets and col as wire
loads, read from the extraction's capacitors: couplings among those nets stay couplings,
the rest goes to ground.

================================ ====================================================
Parameter                        Block run
================================ ====================================================
PR_CONVERSION_V, PR_POLE_HZ      ``model_stage.sp``: bias block, photoreceptor, gain
                                 stage in integrate (rst at the open-switch level) with
                                 bucket 1 tracking, six more front ends on the bias
                                 lines. AC from the photocurrent, vpr per e-fold at
                                 500 kHz, fitted by the one pole that has its magnitude
                                 and phase.
STAGE_GAIN, STAGE_POLE_HZ        The same AC run, vamp/vpr at 500 kHz, fitted the same
                                 way.
PR_LEVEL_V, VCM_V                The same run's operating point (vpr, vcm).
TRACK_SETTLE                     ``model_bucket.sp``: the same front end drives the
                                 demodulator, whose lines come from kit buffers with
                                 28 fF each. Cs of buckets 1 and 2 start 10 mV above and
                                 below 4/9 vdd and track once, so the switch's own charge
                                 cancels in the difference.
ALPHA                            The same run: Cs of buckets 3 and 4 start 10 mV above
                                 and below their Ci and share once.
FOLLOWER_GAIN, FOLLOWER_OFFSET_V ``model_read.sp``: Ci held at 4/9 vdd and 10 mV either
                                 side, follower, readout and bias, pixel 0 read in the
                                 sequencer's order through kit buffers and inverters.
================================ ====================================================

The bench also runs ``model_pixel.sp``, the ``pixel`` bench's deck with Magic's
extraction of the drawn pixel, for three frames at 50 nA after the 50 us held reset, as
the pixel bench does: frame 0 printed only, frame 1 unmodulated and frame 2 at 1%. The
model runs the same three frames. It prints ``error_pct`` = 100 x \|A_model -
A_transistor\| / A_transistor on frames 1 and 2, where each A is the gain per 1% of
``tcl/pixel_post.tcl`` (the (I, Q) vector of the 1% frame less that of the unmodulated
frame), and ``first_error_pct`` on frame 2 against frame 0. The block runs take seconds
and the extracted pixel about 100 s of CPU, since its line drivers are the buffers'
output stage and its charge tolerance is 1 pC (each moved the amplitude by under 0.02%).
The model's figures at each corner are in ``doc/results.rst``.

The block figures below are from the bench's first complete run, before the layout and
bias changes of the Shared lines section, and were not rerun for this page; the bench
prints them in its log.

========================== ======= ======= =======
Block figure               tt      ss_cold ff_hot
========================== ======= ======= =======
vpr at 500 kHz (mV/e-fold) 30.88   27.31   34.26
vpr, one-pole fit (mV)     31.61   27.76   35.65
photoreceptor pole (MHz)   2.29    2.74    1.74
stage gain at 500 kHz      4.584   4.646   4.378
stage, one-pole fit        4.889   5.086   4.566
stage pole (MHz)           1.35    1.12    1.69
loop gain at 500 kHz       1.43    1.33    1.43
ALPHA                      0.0625  0.0625  0.0625
TRACK_SETTLE               0.869   0.806   0.910
follower gain              0.982   0.975   0.985
follower offset (mV)       345.7   410.2   261.2
========================== ======= ======= =======

The model reads a few percent below the extracted pixel at every corner. The stage run
keeps bucket 1 tracking, the load on vamp at the moment of sampling, but in operation no
Cs loads vamp in the first half of each quadrant. A hand run of the stage deck at tt
with no bucket tracking read 4.834 at 500 kHz and 31.20 mV per e-fold, against 4.584
and 30.88 with bucket 1 tracking.

- **Stage gain in gain_loop.** ``gain_loop`` drives its broken-loop copy with 1 V of AC
  in the same analysis as its closed-loop copy, and the shared bias lines carry it across.
  A hand run of its deck at tt read 6.58 at 500 kHz as it stands and 4.79 with that drive
  off, so the gain figures that the Gain stage table gave then were high (the table now
  holds the fixed bench's figures). The model's stage run
  turns the drive off for its first AC run and on for the loop gain alone. A first round
  of the three corners with both drives on read 2.69, 2.11 and 3.94%.
- **Planted fault C2.** With C2 made two units in ``gain_stage.spice`` (a hand run of the
  stage deck at tt, before the drive was turned off), the stage gain at 500 kHz fell from
  4.62 to 2.98, so the model's amplitude falls by about a third against the unchanged
  extraction.
