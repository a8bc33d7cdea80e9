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
iref            input     reference current, 100 nA into the bias block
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
from power-up. The first frame after rst_n rises is valid once the photoreceptor has
settled. The photoreceptor settles within 1 mV in 30.4, 41.7 and 20.1 us at tt, ss_cold
and ff_hot at 10 nA after a 1 us supply ramp (``startup`` bench, schematic, eight pixels
on the bias lines), so rst_n may rise 50 us after power-up at every corner and the
first frame then ends 151 us after power-up. The column and pixel benches run exactly
that and judge the first frame. A frame that starts before the photoreceptor has settled
is not valid.

Results
-------

The results below are ``doc/results.rst``, which ``make results`` writes from the reports
of the last ``signoff run`` of both configurations.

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

========= ============================ ===================================
Corner    .noise at 500 kHz (fA/rtHz)  Demodulated, model (fA/rtHz)
========= ============================ ===================================
tt        192.3                        327.1
ss_cold   199.5                        315.5
ff_hot    198.5                        344.5
========= ============================ ===================================

The demodulated figure is referred to the input over the lock-in's noise bandwidth of
20.9 kHz (32 cycles). At tt the noise of I at vamp is 140 uV rms against 1.48 mV for a 1%
modulation. The largest contributors at 500 kHz are the photoreceptor's feedback device
and amplifier and the OTA's input pair:

.. image:: noise_breakdown.png

Gain stage loop
---------------

The five-transistor OTA reaches a DC gain of only 20 to 30 in this kit, so the loop gain
of the gain-of-8 stage is about 2.5, and the stage gives 4.6 to 4.9 at 500 kHz where
C1/C2 = 8. The gain is set by weak-inversion gm over current and capacitor ratios, not by a threshold, so it
stays matched across pixels but moves with process and temperature (``gain_loop`` bench,
schematic, biased by the bias block):

========= ============= ================= =========================
Corner    Phase margin  Loop gain, 10 kHz Closed-loop gain, 500 kHz
========= ============= ================= =========================
tt        121.2 deg     2.42              4.79
ss_cold   118.6 deg     2.83              4.86
ff_hot    128.4 deg     2.72              4.57
========= ============= ================= =========================

The real-number model takes the closed-loop gain from the same block run at each
corner.

Supply rejection
----------------

A lock-in demodulates any coherent 500 kHz on its supplies as signal, and the ultrasound
driver of an acousto-optic head is such a source. The ``psrr`` bench (AC at 500 kHz on the
extracted pixel with the bias block, ``make psrr``) gives the ripple that moves vamp as
much as a 1% modulation:

========= ============================ ================================
Corner    vdd (mV of ripple per 1%)    vdd_logic (mV of ripple per 1%)
========= ============================ ================================
tt        2.65                         377
ss_cold   2.41                         286
ff_hot    2.66                         602
========= ============================ ================================

vdd must be kept clean at 500 kHz: 2.4 to 2.7 mV of ripple there equals a 1% modulation,
mostly through the photoreceptor's current source. The specification sets no limit on it.

Power
-----

At tt, 1.2 V and 50 nA the column bench draws 9.48 uA from vdd and 0.51 uA from
vdd_logic for eight drawn pixels, 1.4986 uW per pixel (extracted). Of the vdd current, about
432 nA a pixel is the photoreceptor, 688 nA the OTA and 51 nA the pixel's share of the
bias block (post-reset operating point, ``doc/notes.rst``), and the rest the readout.
The line drivers take 0.077 uW a pixel, most of it to charge the drawn lines. The
sequencer is not in that figure (d_cosim simulates it without power): the routed sequencer draws 6.79 uW at 2 MHz at the typical
corner (``flow`` bench, OpenSTA's default activity), 0.85 uW a pixel, so the column with
its sequencer takes about 2.35 uW a pixel.

Layout
------

The pixel is 68.84 x 96.44 um (6638.9 um2), set by the four 1.5 pF integration
capacitors, with the devices drawn under the capacitors. It passes the kit's KLayout DRC
and matches its schematic in LVS (``signoff run signoff/pixel.toml``). The column lines
run on Metal4 from bottom to top of the pixel, so eight pixels abutted form the column,
and a column placed beside it shares only vdd and vss. The pairs of track and share
lines that carry the same pulses are drawn side by side, and the lines draw about 68 nW
a pixel, worked from the extraction (``doc/notes.rst``).

.. image:: pixel_layout.png

Open items
----------

These stay in ``signoff/pending``:

- the headroom project row, 43.6 mV at ff_hot and 10 nA (Mamp), three attempts recorded;
- the crossed-corner misses of headroom and noise (``make crossings``);
- phase variation, 10.81% at ff_hot on the drawn column against 10%: the drawn pixel's
  unmodulated residual (6.1 to 7.5% at ff_hot) adds to each phase's vector.