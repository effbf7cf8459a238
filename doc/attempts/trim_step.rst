Trim step
=========

The specification asks for a trim span of at least +/-0.6 fC in steps of at most 0.04 fC. With 31 units of ``itrim`` the span is 15.5 steps, so both limits hold only if every step lies between 0.0387 and 0.040 fC in charge, a window of +/-1.6%. The trim is measured in DC, and each code's baseline is converted to charge through the peak-versus-charge curve simulated in the same deck, so a step is the current step seen through the local slope of that curve. Where the curve compresses, the steps above the threshold are larger in charge than those below it, and no choice of ``itrim`` brings the largest step under 0.040 fC while the lower span stays at 0.6 fC.

Analysis
--------

The slope of the peak at ``dp - dn`` against charge falls 7 to 9% between 0.34 and 1.6 fC. Each stage's share was read as its average gain at 0.4 fC against that at 1.6 fC, at its own output, on the schematic of the third attempt (single runs at each corner, outside CI):

.. list-table::
   :header-rows: 1

   * - Corner
     - Preamplifier
     - Shaper
     - Discri
   * - tt
     - -1.3%
     - -1.1%
     - -1.1%
   * - ss_cold
     - -1.8%
     - -1.0%
     - -0.3%
   * - ff_hot
     - -1.4%
     - -0.8%
     - -1.9%

The preamplifier's own share comes from the feedback transistor, which runs in weak inversion, so its conductance grows with the signal and the pulse at ``out`` shortens. That share alone is close to the whole window, so a linear discri cannot close the row. A binary DAC, whose bits are shared by codes on both sides of the threshold, cannot be graded to a curve that bends one way.

Attempts
--------

1. Equal current steps, with the discri pair in weak inversion at gm/Id of about 21 /V (the first cut). Span 0.629 fC, largest step 0.0446 fC at tt (0.624 and 0.0451 fC at ff_hot). The pair's own compression was the largest share.
2. Source degeneration of the discri pair (gm R_s about 1) with the load doubled to keep gm R_L. The compression of the pair fell, but the gain over the twelve gain conditions spread by 1.52 to 1.60 times, which the window of 77 to 117 mV/fC (10% inside the specification's 70 to 130) does not allow. Not kept.
3. A pair at W/L 5 (lvt, L = 1.6 um) without degeneration and an absolute load, and every DAC bit and its reference built from repeated single-finger units, which removed a bit-weight error of up to 18% of a step at the 15 to 16 transition (the voltage steps are now equal within 0.8%). Span 0.611, 0.608 and 0.610 fC and largest step 0.0416, 0.0411 and 0.0422 fC at tt, ss_cold and ff_hot (``trim`` bench in the whole run of commit d7297db, schematic with the preamplifier extracted). This is the design as built.

Result
------

The span row is met, and the step row stays unmet, printed by every whole run with its best figure against 0.040 fC. After the shaper's C1, C2 and R4 were cut for a 25 ns peaking time, the largest step reads 0.0414, 0.0404 and 0.0419 fC at tt, ss_cold and ff_hot, with a span of 0.610, 0.609 and 0.611 fC (``trim`` bench in the whole run of commit 05341f2). The best figure is now 0.0404 fC at ss_cold. A closing path that was not tried is a segmented DAC with separate unit currents above and below mid-code, sized to the simulated curve at each corner, or a larger feedback current in the preamplifier, which lowers the compression of ``out`` at the cost of its decay time and noise.
