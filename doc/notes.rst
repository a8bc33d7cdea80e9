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

Demodulator and readout
-----------------------

- **Switch charge mismatch at Cs = 50 fF.** The largest unmodulated amplitude over 16
  mismatch samples at ff_hot was 0.40 mV at the buckets against about 0.3 mV allowed.
  Wider or longer switches made it worse. Fix: Cs = 100 fF and Ci = 1.5 pF at the same
  alpha, giving 0.17 mV.
- **Bucket reset not settled at ss_cold from power-up.** Two minimum switches in series
  charge 1.6 pF with a time constant of 0.4 to 0.8 us at ss_cold, so the first frame
  after power-up is not valid there. The column bench judges the second frame.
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

Benches and tools
-----------------

- **d_cosim vector order.** The first column run held every line low because d_cosim
  takes the bits of a vector most significant first, so clk and rst_n were swapped. The
  decks list every vector from its top bit.
- **Noise bench without an operating point.** With only trk1 closed, the floating
  buckets stopped the operating point, ngspice fell back to a short transient, and
  .noise ran with vamp railed at 1.16 V (318 fA/rtHz). Fix: the bench closes every track
  and share switch, so each node has a DC path.
- **column.spice not included.** The column deck must include cells/column.spice
  itself, since the column is not a listed cell.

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
3. Not yet made: a bucket reference of its own, flatter over process than two stacked
   diodes, for the OTA and the buckets, leaving vref to the photoreceptor.

Noise (limit 200 fA/rtHz at 500 kHz):

1. First complete run: 204.9 fA/rtHz at tt, 203.7 at ss_cold and 209.6 at ff_hot, with
   the bias lines filtered by 2.2 MOhm into 2.4 pF. Mfb gives 125 fA, the OTA 135 fA
   (pair 73 and 72, mirror 57 and 47), the photoreceptor amplifier 75 fA.
2. OTA mirror narrowed from 0.3/5 um to 0.15/5 um to lower its gm: 204.4 fA at tt,
   427 fA at ss_cold, where the pair left saturation. Reverted.
3. Bias filters moved to 3 MOhm into 1.35 pF for the start-up row: 206.2 fA at tt,
   204.1 at ss_cold, 212.7 at ff_hot. The row stays open. The next step is an OTA with
   a lower-noise load, since the pair and its mirror carry 135 fA of the total.
