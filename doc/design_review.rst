Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. They worked concrete cases by hand. The findings below
are the ones that held, each with the fix taken and the test or run that covers it.
A second reading of the plan added case S1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Four bucket followers put their threshold differences into I = V4 - V2 and
       Q = V3 - V1. With AVT = 2.2 mV um the gain sigma comes out 27 to 45% against 8%.
     - fatal
     - One pMOS follower per pixel. Bucket selects put one bucket at a time on its gate,
       so its offset is common to the four readings.
     - ``gain_sigma`` row, pixel bench, 16 mismatch samples at each corner
   * - R2
     - The phase error had no wrap. The chain lags about 130 degrees, so the 90 degree
       pixel reads near -138 degrees and the error reads 360 degrees.
     - fatal
     - Phase differences are wrapped into (-180, 180] degrees.
     - ``tests/test_lockin.tcl`` (steps across the -180 degree cut), ``function`` rows
   * - R3
     - A diode load in the photoreceptor changes its current 20 times over 10 to 200 nA,
       so K moves from 8 to 30 and the margin falls to 35 degrees at 200 nA.
     - serious
     - K is set by a resistor load (rppd) fed from a follower node, not by a diode.
       The loop bench loads vpr with the real gain stage.
     - ``photoreceptor_stability`` row at 10, 50 and 200 nA, every corner
   * - R4
     - The noise budget did not close with pMOS input devices (225 to 260 fA/rtHz).
     - fatal
     - Every noise-critical device is nMOS, currents rebudgeted to 350 nA and 650 nA.
     - ``noise`` row at every corner, with the bias block in the bench
   * - R5
     - Resetting every bucket to the shared vref moved vref by the last frame's bucket
       error, growing four times per frame.
     - fatal
     - In reset every trk and shr is high with the OTA in unity gain, so each bucket
       starts at its own pixel's vamp. vref feeds only gates.
     - column bench from a supply ramp over two frames, judging the second
   * - R6
     - vref and the photoreceptor bias line are common to every pixel, and their noise
       does not average.
     - serious
     - Both lines are RC filtered in the bias block (3 MOhm of rhigh into 1.35 pF, a
       corner near 30 kHz). Plain 10 pF and 8 pF on the diodes missed the start-up row.
     - ``noise`` row, bias block in the bench
   * - R7
     - The planted circuit fault in pixel.spice would not reach the simulated netlist
       once the pixel is drawn and would not move the model.
     - fatal for the faults check
     - Plant C2 as two units in gain_stage.spice and a weak photoreceptor mirror in
       bias.spice, each with the part that catches it.
     - ``[[fault]]`` entries; both circuit faults wait on the model and the noise row
       (listed in ``signoff/pending``)
   * - R8
     - With a 128-period integrate, buckets 3 and 4 missed their 32nd share, which left
       0.85% of vamp's DC step in I and Q.
     - serious
     - Integrate lasts 130 periods, so every bucket gets exactly 32 tracks and 32 shares.
     - ``sequencer`` bench counts tracks and shares per bucket; ``residual`` row
   * - S1
     - The residual row runs without mismatch, while mismatch of the bucket switches is
       the main cause of residual between identical buckets (about 0.015 fC per axis
       against a 0.02 fC budget, so about 40% of pixels would miss).
     - serious
     - A project row holds the residual below 10% in every sample of the 16-sample
       mismatch run at each corner. Switches and capacitors are sized against it.
     - ``residual_mismatch`` row in ``signoff/golockin_column.toml``; met at tt
       (4.8% worst of 16 samples), open at ss_cold and ff_hot and listed in
       ``signoff/pending``

Review of the first cut
-----------------------

The first cut was read as netlists and run at the three corners. These are the findings
that held. Figures are from the schematic unless marked, each from the bench named in
the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - vref from two stacked nMOS diodes read 0.45 V at tt, 0.57 V at ss_cold and
       0.30 V at ff_hot, outside the 0.40 to 0.55 V window that the OTA tail and the
       follower leave at ss_cold. The column output sat at the rail there.
     - fatal
     - The line is split. vref_pr keeps the two diodes for the photoreceptor load.
       vcm = 4/9 vdd comes from nine equal rhigh units (0.48, 0.53 and 0.59 V at
       ss_cold, tt and ff_hot) and is sampled onto each OTA's + input in reset.
     - ``headroom`` bench and project row (at least 50 mV at 10, 50 and 200 nA, every
       corner); ``function``, ``amplitude``, ``phase_variation``, ``gain_sigma``,
       ``residual`` and ``residual_mismatch`` at ss_cold and ff_hot
   * - R10
     - The follower's pMOS gate access measured 121 MOhm at ss_cold passing the bucket
       level, so no read could settle.
     - serious
     - An nMOS access gated by a per-pixel select sel, from a second kit inverter, and a
       4/0.5 um follower for room at ss_cold.
     - ``column`` bench at ss_cold; its figure ``read_settling_uv``, the largest change
       of out over the last 50 ns of any read
   * - R11
     - Noise of 206 fA/rtHz at tt with the power at its limit, a bench that closed all
       eight switches and an operating point reached only through the transient
       fallback.
     - serious
     - The bench tracks with one bucket and holds every open switch at a level that
       leaves a GOhm path, with eight pixels on the bias lines. The OTA's mirror is
       degenerated by rhigh resistors. vcm's noise never reaches the OTA during
       integrate, because the OTA holds a sample of it.
     - ``noise`` row at every corner; planted fault ``bias_pr_mirror_weak``
   * - R12
     - The start-up bench loaded the bias lines with one pixel, and with eight the
       start-up at ss_cold reached 88 to 94 us.
     - serious
     - The start-up, pr_loop, noise and gain_loop benches hang eight photoreceptors and
       gain stages on the bias lines, and the pixel bench the seven other pixels'
       photoreceptors, tails and common-mode samples. The photoreceptor filters are
       1.5 MOhm into 1.35 pF.
     - ``photoreceptor_startup`` row at every corner
   * - R13
     - gain_loop biased the OTA from ideal sources into its own diodes.
     - serious
     - The bench takes its bias and vcm from the bias block, loaded as in the column,
       and drives the stage from a real photoreceptor.
     - ``gain_stage_stability`` row at every corner
   * - R14
     - The 5-transistor OTA's DC gain is 20 to 30 in this kit, so the stage gives about
       4.3 at 500 kHz where C1/C2 = 8.
     - serious, a property to state
     - gain_loop prints the loop gain and the closed-loop gain at 500 kHz at every
       corner. The gain does not depend on a threshold.
     - ``gain_loop`` figures ``loop_gain_dc`` and ``gain_500k``, recorded in
       ``doc/notes.rst``
   * - R15
     - The follower's gate reset injects about 0.2 fC into the shared reference at each
       read.
     - minor
     - The reset goes to vcm, which no OTA sees during integrate or readout.
     - ``column`` bench, ``read_settling_uv``
   * - R16
     - The column's power counts the line drivers but not the sequencer, which d_cosim
       simulates without power.
     - serious for the datasheet
     - The power row stays on the column's transistors. The sequencer's power at 2 MHz
       comes from the OpenROAD flow's power report, and the datasheet gives both and
       their sum per pixel.
     - ``flow`` bench's power figure; ``doc/datasheet.rst``
   * - R17
     - The noise row is a .noise figure at 500 kHz. The sampler also folds in the odd
       harmonics of 500 kHz and adds the kT/C of Cs and Ci, so the demodulated output is
       noisier.
     - serious for the datasheet
     - The row stays as specified. ``benches/noise_iq.tcl`` folds the .noise spectrum of
       the sampling node with the sampler's weights and adds kT/C: 327.1, 315.5 and
       344.5 fA/rtHz at tt, ss_cold and ff_hot (model estimate, extracted pixel),
       against 192.3, 199.5 and 198.5 at 500 kHz.
     - ``make noise-iq``, recorded in ``doc/notes.rst`` and the datasheet
   * - R18
     - In the first frame after power-up the buckets start at 0 V and the 4 us reset
       cannot bring them to vamp, so that frame is not valid.
     - minor
     - The sequencer holds every pixel in reset while rst_n is low, so the buckets follow
       vamp from power-up, and the bias block bypasses its filters while rst_n is low.
       The clocked benches release rst_n 50 us after the supply ramp and judge a frame
       that follows a whole frame, as in a running column; the column bench prints the
       first frame beside it.
     - ``column`` and ``pixel`` benches; ``startup`` bench (rst_n held for 50 us);
       ``sequencer`` testbench (held in reset); ``doc/datasheet.rst``
   * - R19
     - The reduced extraction grounded every coupling to vcm, vref_pr, vbp_pr and
       vbn_ota, which eight pixels share behind MOhm filters. Kept, they gave the
       unmodulated pixels 2.7 mV at tt (col to vbn_ota 18.4 fF a pixel, bsel4 to vbp_pr
       6.7 fF, 65 aF of net phase-line coupling on vbp_pr), and vbn_ota was the node
       from which vbp_pr and vbp_col were mirrored.
     - fatal
     - ``layout/reduce_pex.py`` keeps every coupling to a shared line and col. The bias
       lines rise at the pixel's left edge between vss risers, away from every switched
       line, with no listed coupling to a phase line on vref_pr and vbp_pr. The bias
       block mirrors from a diode that stays inside it, and the array's vbn_ota is an RC
       copy of it.
     - ``column`` bench at every corner on eight drawn pixels with every shared-line
       coupling, printing ``vbp_pr_ripple_uv``, ``vref_pr_ripple_uv`` and
       ``unmodulated_residual_pct``
   * - R20
     - The power row was judged on the first frame after a held reset, which misses the
       line edges into reset and the lines' settling; the second frame read above
       1.5 uW a pixel.
     - serious
     - The column bench runs two frames and judges the second, printing the first beside
       it. Power was taken back in the bias block (50 nA reference, 50 nA branches, a
       divider of 4.5 MOhm units) and the column source.
     - ``column`` bench, ``power`` row on the second frame, ``first_power_uw_per_pixel``
   * - R21
     - gain_sigma, residual and residual_mismatch ran on the pixel's blocks without the
       drawn couplings, so the drawn residual and the mismatch residual were never seen
       together.
     - serious
     - The pixel bench simulates the reduced extraction, with the seven other pixels'
       line loads and seven times the drawn pixel's couplings from every column line
       and col to each shared line (``pixel_neighbours``), over three frames, judging
       the second and third.
     - ``pixel`` bench: ``gain_sigma``, ``residual``, ``residual_mismatch``
   * - R22
     - The phase variation was the drawn residual: the amplitude fell from pixel 0 to
       pixel 3.
     - serious
     - Fixed with R19; no separate fix.
     - ``phase_variation`` row on the ``column`` bench
   * - R23
     - Figures typed into the README and the datasheet drifted from the run that they
       named, and a plot of the drawn column was titled with the schematic blocks.
     - minor
     - ``make results`` writes ``doc/results.rst`` from the reports of the last whole
       run, the datasheet includes it and the README points to it; ``make plots`` draws
       from the same run and names each plot's netlist.
     - ``make results``, ``make plots``, ``tests/test_results.tcl``
   * - R27
     - Less filter resistance or a buffer on the shared lines cannot pay: at 500 kHz a
       line's impedance is its capacitance, the bias noise reaching the pixels doubles,
       and a buffer stiff enough costs about 0.7 uW a pixel.
     - serious
     - The lines keep their MOhm filters. The bias lines are shielded from every switched
       line in the pixel, the phase lines are balanced, and the filters are bypassed only
       while rst_n is low (``doc/notes.rst``, Shared lines).
     - ``column`` bench with every coupling to the shared lines kept, ``noise`` row
   * - R28
     - The whole column's extraction with every shared-line coupling, bias block and
       readout, at three corners, on a CI near its time limit.
     - serious
     - Open. The column is drawn (``layout/column.tcl``, DRC and LVS clean in
       ``signoff/column.toml``); its own extraction fails the residual row at ff_hot and
       has no bench in CI yet (``signoff/pending``, column:spec:run). The column bench
       meanwhile simulates eight reduced pixel extractions with estimated loads, and the
       time of the whole run is recorded in ``doc/notes.rst`` (Benches and tools).
     - ``column`` bench on the column's extraction (not yet), CI time
   * - R29
     - tile64 carried only the photoreceptor's, OTA's and gain stage's spread.
     - minor
     - Each tile pixel also gets a bucket and follower run with its own seed, and the
       model scales each bucket's tracking and sharing and the follower gain by it.
       tile64 prints the tile's gain sigma/mean beside N_eff/N. It stays about half the
       pixel bench's gain_sigma, because the pixel bench's 16 seeds drew the bias block's
       photoreceptor source pair unusually wide; the runs that show it are in
       ``doc/notes.rst`` (Shared lines).
     - ``tile64`` bench, ``gain_sigma`` printed beside ``neff_ratio``
