golockin-column datasheet
=========================

golockin-column is an eight-pixel lock-in detection column in IHP SG13G2 for the detector
chip of an acousto-optic imaging head. Each pixel recovers the in-phase and quadrature
amplitudes of a 500 kHz modulation on a 50 nA photocurrent and holds them in four
switched-capacitor buckets until the column reads them out. The tagged energy is the sum
over pixels of I squared plus Q squared.

Design
------

The gain of the pixel rests on no threshold. A subthreshold feedback photoreceptor
converts the photocurrent logarithmically, at UT/kappa per e-fold, and a capacitive
gain stage with C1/C2 = 8 around a five-transistor subthreshold OTA amplifies the result.
Four buckets, each a sampling capacitor Cs = 100 fF that tracks vamp in its quadrant and
shares into an integration capacitor Ci = 1.5 pF (alpha = 1/16) two quadrants later,
integrate the four phases over 32 cycles. One pMOS source follower per pixel reads the
four buckets in turn, so its offset is common to the four readings and drops out of
I = V4 - V2 and Q = V3 - V1.

The earlier 0.35 um design had a pixel gain of exp(2V/U0), with U0 = 35 mV, so its 13 mV
offset spread set each pixel's gain apart and collapsed the effective pixel count
N_eff = (sum g)^2 / sum g^2 (*Implementation of integrated circuits dedicated to the
analysis of temporal correlations of optical speckle*, chapter 2, section 2.2.3). Here a
threshold offset moves a pixel's operating point but not its gain, which the 64-pixel
model tile below carries to N_eff. The column moves from that process to 1.2 V sg13_lv
transistors and the kit's MIM capacitors and poly resistors. The photodiode is a bench
model, a current source in parallel with 0.5 pF.

Pins
----

=============== ========= ===========================================================
Pin             Direction Level and use
=============== ========= ===========================================================
pd0 to pd7      input     photodiode cathodes, 10 to 200 nA, 50 nA typical
out             output    column output, about 0.86 V with the buckets at vcm, into
                          200 fF; read 10 ns before the end of each read period
trk1 to trk4    input     bucket track lines, CMOS at vdd_logic
shr1 to shr4    input     bucket share lines, CMOS at vdd_logic
rst             input     pixel reset, high for the reset phase
col_rst         input     column reset, high for half a period before each read
sel0 to sel7    input     pixel selects
bsel1 to bsel4  input     bucket selects
iref            input     reference current, 50 nA into the bias block
rst_n           input     reset, low holds every pixel in reset and bypasses the
                          bias block's line filters; at least 50 us after power-up
vdd             supply    1.08 to 1.32 V, analog
vdd_logic       supply    equal to vdd, line drivers and sequencer
vss             supply    ground
=============== ========= ===========================================================

The sequencer (``rtl/sequencer.sv``) drives every line from clk (2 MHz) and rst_n.

Frame
-----

One frame is 202 periods of the 2 MHz clock (101 us). A quadrant is one period.

========== ======= ==============================================================
Phase      Periods Lines
========== ======= ==============================================================
Reset      8       rst high, every trk and shr high, so Cs and Ci follow vamp
Integrate  130     trk k high in the second half of quadrant k, shr k in the
                   second half of quadrant k+2, 32 cycles for each bucket
Readout    64      for each pixel and bucket two periods: col_rst in the second
                   half of the first, bsel k for the whole second
========== ======= ==============================================================

::

    clk    _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
    quad     |  1  |  2  |  3  |  4  |  1  |  2  |
    trk1   ____|‾‾|____________________|‾‾|______
    trk2   __________|‾‾|____________________|‾‾|
    trk3   ________________|‾‾|__________________
    trk4   ______________________|‾‾|____________
    shr3   ____|‾‾|____________________|‾‾|______   (bucket 3 shares as bucket 1 tracks)
    shr1   ________________|‾‾|__________________

While rst_n is low the sequencer holds every pixel in reset, so the buckets follow vamp
from power-up, and the bias block bypasses the filters of vbn_ota, vbp_pr and vref_pr and
holds vcm with a second, low-impedance divider. rst_n must stay low for at least 50 us
after the supply is up. The first frame after rst_n rises can miss the phase-error limit
at ss_cold, because it has no readout before it and the lines still move, so the first
valid frame is the second: it starts 101 to 101.5 us after rst_n rises (the ``sequencer``
testbench checks this), and every frame after it is valid. The column bench runs exactly
that, judges the second frame and prints the first frame's figures beside it
(``first_*`` in its log). The pixel and model benches judge their second and third frames.

Results
-------

The results below are ``doc/results.rst``, which ``make results`` writes from the reports
of the last ``signoff run`` of every configuration.

.. include:: results.rst

.. image:: amplitude_phase.png

.. image:: amplitude_iref.png

.. image:: amplitude_depth.png

The amplitude against reference current and depth come from ``make sweeps`` (model bench
at 10, 50 and 200 nA at each corner, and the model and the pixel bench at tt).

Noise
-----

The noise row is a .noise estimate at 500 kHz, referred to the photodiode with the
photocurrent's own shot noise left out, on the extracted pixel frozen in the second half
of quadrant 1. ngspice has no periodic noise analysis, so the demodulated I and Q are a
model estimate (``benches/noise_iq.tcl``, ``make noise-iq``): the .noise spectrum of the
sampling node folded with the sampler's weights at the odd harmonics of 500 kHz, plus the
kT/C of Cs and Ci.

The .noise figure at 500 kHz is the ``noise`` row of ``doc/results.rst``. The
demodulated estimate of each corner is printed by ``make noise-iq`` (model estimate from
the extracted pixel's spectrum); the table names the commit of its run.

.. include:: noise_iq.rst

The demodulated figure is referred to the input over the lock-in's noise bandwidth of
20.9 kHz (32 cycles), and the table gives the noise of I at vamp beside it. The largest
contributors at 500 kHz are the photoreceptor's feedback device and amplifier and the
OTA's input pair:

.. image:: noise_breakdown.png

Gain stage loop
---------------

The five-transistor OTA reaches a DC gain of only 20 to 30 in this kit, so the loop gain
of the gain-of-8 stage is about 2.5, and the stage gives well under the C1/C2 = 8 of an
ideal amplifier at 500 kHz. The gain is set by weak-inversion gm over current and capacitor ratios, not by a threshold, so it
stays matched across pixels but moves with process and temperature (``gain_loop`` bench,
schematic, biased by the bias block):

The phase margin is the ``gain_stage_stability`` row of ``doc/results.rst``; the
``gain_loop`` bench prints ``loop_gain_dc`` and ``gain_500k`` beside it in the same run.

The real-number model takes the closed-loop gain from the same block run at each
corner.

Supply rejection
----------------

A lock-in demodulates any coherent 500 kHz on its supplies as signal, and the ultrasound
driver of an acousto-optic head is such a source. The ``psrr`` bench (AC at 500 kHz on the
extracted pixel with the bias block, ``make psrr``) gives the ripple that moves vamp as
much as a 1% modulation:

.. include:: psrr.rst

vdd must be kept clean at 500 kHz: a few mV of ripple there equals a 1% modulation,
mostly through the photoreceptor's current source. The specification sets no limit on it.

Power
-----

The power row (``doc/results.rst``) is the steady-state frame of the column bench at tt,
1.2 V and 50 nA, vdd and vdd_logic together, eight drawn pixels. At the post-reset
operating point at tt (``headroom`` bench, device currents), a pixel's vdd current is
about 432 nA in the photoreceptor (photocurrent and Mi), 688 nA in the OTA tail and
about 30 nA as its share of the bias block with its 50 nA reference; the column source
(0.55 uA while a pixel is read) and the line drivers take the rest. The sequencer is not
in the row (d_cosim simulates it without power). The flow bench prints its power at
2 MHz at the typical corner (``flow`` bench, OpenSTA's default activity), about
0.85 uW a pixel.

The power row has under 1% of margin, and the noise row under 1% at ss_cold: the OTA tail,
the photoreceptor amplifier and the feedback device carry the current that the noise
needs at ss_cold, and the corners do not let a current fall at tt alone.

Layout
------

The pixel is 68.84 x 96.44 um (6638.9 um2), set by the four 1.5 pF integration
capacitors, with the devices drawn under the capacitors. It passes the kit's KLayout DRC
and matches its schematic in LVS (``signoff run signoff/pixel.toml``). The column lines
run on Metal4 from bottom to top of the pixel, so eight pixels abutted form the column,
and a column placed beside it shares only vdd and vss. The pairs of track and share
lines that carry the same pulses are drawn side by side. The bias lines rise at the left
edge between vss risers, so that no switched line couples into them (``doc/notes.rst``,
Shared lines).

.. image:: pixel_layout.png

The bias block (``layout/bias.tcl``, 68.84 x 389.6 um) is drawn for the foot of the column,
with the vcm divider's nine units side by side at the bottom, the devices above them and
the four 1.35 pF capacitors beside the straight filter resistors at the top, where its
lines leave on Metal4 at the x of the pixel's bias risers (``signoff/bias.toml``).

.. image:: bias_layout.png

Open items
----------

These stay in ``signoff/pending``, with their figures in ``doc/results.rst``:

- the headroom project row at ff_hot and 10 nA (Mamp), three attempts recorded;
- the crossed-corner misses of headroom and noise (``make crossings``, ``doc/notes.rst``);
- the drawn column (``layout/column.tcl``, column:spec:run): its own extraction fails the
  residual row at ff_hot and has no bench in CI yet, so ``doc/results.rst`` holds no figure
  of it. The column bench's figures above are measured on eight reduced pixel
  extractions with the estimated line loads of ``benches/column_estimate.inc``, not on
  the drawn column.

Every plot was redrawn by ``make plots`` from the same signoff run as ``doc/results.rst``
and from ``make sweeps`` at the same commit; each plot's title names its netlist.
