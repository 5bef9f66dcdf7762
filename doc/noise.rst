Comparator noise
================

The comparator decides on charge. When the clock rises, the tail pulls the common source down and the input units of both sides discharge their drains (ds on the sense side, dr on the reference side), each carrying the capacitance of its input units and latch devices besides its junctions and wiring (2.26 pF in all at typical, from the figures below). The difference of the two drain currents is integrated onto the drains until the drains have fallen far enough for the latch NMOS to conduct, and the latch then regenerates on the drain difference it has been given. The noise of the input units during that short integration sets how sharply a decision turns over at the trip.

ngspice has no periodic noise analysis, and its devices make no noise in a transient. The figures in this record are therefore an estimate from a small-signal ``.noise`` analysis of the integration phase held still, combined with a box integrator whose length is measured from a transient of the real comparator. They are not the result of a periodic noise analysis, and they should be read as an estimate with the assumptions listed below.

Method
------

The record bench (benches/noise.tcl) takes five steps at one corner, all at code 8 and trim word 32.

1. It searches the trip to 0.2 mV with the bench fixture of the trip benches (clock through a kit buffer, V_EH through 10 kohm and 1 nF).
2. It makes a copy of the netlist in which the comparator's two drain nets are brought out as ports. The nets are found from the netlist itself: the drain of a side is the net that the latch NMOS with its gate on the other output joins to its own output.
3. It runs two timed decisions on the copy, 5 mV above and 5 mV below the trip, with a time-step guide every 5 ps for 8 ns after the clock edge, twice the slowest decision of the revised comparator (4.3 ns at slow). The drain gain g(t) is the change of v(ds) - v(dr) between the two runs divided by the 10 mV between them. It grows while the currents are integrated, peaks when the latch takes over, and then collapses as both drains fall.
4. It runs ``.noise`` on a bench-only deck of the integration phase. The clock is held high, every pin is an ideal source, the drains are held by voltage sources at the level they pass at the steepest rise of g(t), and the outputs are held at V_STORE as they sit during integration, so the cross-coupled pair cannot regenerate in the operating point. Current-controlled voltage sources turn the two hold currents into voltages, and the output is their difference, with V_EH as the input source, from 1 Hz to 100 GHz at 20 points a decade.
5. It integrates the output noise through the box integrator and refers it to the headroom.

The integration time is the length of a box integrator that builds the peak drain gain at the steepest rate of the real one:

.. math::

   T_\mathrm{int} = \frac{g_\mathrm{peak}}{\max_t \, \mathrm{d}g/\mathrm{d}t}

Channel noise follows the transconductance of the units, so a box of this length gives the same input-referred variance as the time-varying integration, provided that ``.noise`` is biased where the transconductance is largest. The bench holds the drains at the steepest point for that reason. The same two numbers give the drain capacitance as C = G_m / max(dg/dt), where G_m is the transconductance of the drain current difference to V_EH from ``.noise``, and this capacitance is printed as a check of the box model.

The input-referred variance is

.. math::

   \sigma^2 = \frac{1}{G_m^2} \int_{1\,\mathrm{Hz}}^{100\,\mathrm{GHz}} S_i(f)\,\mathrm{sinc}^2(\pi f T_\mathrm{int})\,\mathrm{d}f

where S_i is the one-sided output current noise density. The headroom is steady through a decision, so the output noise is referred with the lowest-frequency G_m, not with the gain at each frequency. For white noise of input-referred density S_v the integral is S_v / (2 T_int). The sinc² response is integrated finely enough to resolve its lobes, with S_i taken linear between the analysis points.

The kT/C noise that the precharge leaves on each drain is added by hand. The difference of the two drains carries 2kT/C, and it reaches the latch through the peak drain gain, so it adds sqrt(2kT/C) / g_peak at the input.

Assumptions
-----------

The estimate rests on these assumptions, and every one of them can move it.

* One operating point, at the steepest rise of the drain gain, stands for the whole integration. The units are in saturation there, but the currents fall as the drains fall. In the noise deck's operating point at typical, run outside the bench on the extracted landed comparator (before the input stage was revised), a 1 um sense unit has 0.97 V across it against a saturation voltage of 0.42 V.
* The integration ends at the peak of the drain gain. Noise that the input units add after the latch NMOS start to conduct, the latch's own noise during regeneration and the kT/C left on outp and outn are all left out. A threshold difference of the latch NMOS pair reaches the headroom divided by a gain of only 1 to 2 (Design notes, Untrimmed offset set by the latch NMOS pair), so the latch's noise could be of the same order as this estimate. A transient with seeded noise sources sized from ``.noise`` would settle it.
* Flicker noise is integrated from 1 Hz. Flicker noise below the decision rate acts as a slowly drifting offset rather than as noise on each decision.
* V_EH and V_STORE are ideal in the noise deck, so the noise of the harvester and of the store is not the comparator's and is not counted. The 10 kohm and 1 nF source of the fixture alone would add sqrt(kT/1 nF), about 2 uV.
* Noise above 100 GHz is dropped. At the white level it would add under 0.3% of the power.

The kit's channel noise model for the low-threshold units gives about 2.6 times 4kT g_m for one unit (the same run outside the bench, 100 MHz), not the 2/3 of a long device, so a hand estimate with the textbook factor reads the noise voltage low by about a factor of two.

Running the record
------------------

Run ``make noise``. It runs ``signoff sim records/noise.toml noise`` at ``--corner tt`` and ``--corner slow`` through records/sim.sh, each in its own folder under build/records/noise/, and prints the figures of both. To run one corner while you work, use ``signoff sim records/noise.toml noise --corner slow --out FOLDER``. One corner takes about 70 s.

records/noise.toml includes the locked limits and repeats the library and comparator keys of the sign-off configuration, without its KLU option, because KLU breaks ``.noise``. It simulates the comparator extracted from its layout (build/layout/haztrip_comparator_extracted.spice, written by ``make layout``) and the latch and kit cells as schematics. CI does not run it.

The bench prints these figures.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - trip_mv
     - code-8 trip at trim word 32, searched to 0.2 mV
   * - integration_ns
     - T_int, the box integrator's length
   * - handover_ns
     - time from the clock pin's mid-rail crossing to the peak of the drain gain
   * - drain_gain
     - peak drain gain, in mV of v(ds) - v(dr) per mV of headroom
   * - drain_v
     - level at which the noise deck holds both drains
   * - transconductance_ms
     - G_m of the drain current difference to V_EH
   * - drain_cap_pf
     - G_m divided by the steepest rise of the drain gain
   * - noise_density_nv_rthz
     - input-referred density, averaged over the box integrator's band, sigma times sqrt(2 T_int)
   * - noise_sigma_uv
     - input-referred 1 sigma from ``.noise``
   * - flicker_sigma_uv
     - the flicker part of noise_sigma_uv
   * - ktc_sigma_uv
     - the drain kT/C referred to the input, by hand
   * - total_sigma_uv
     - noise_sigma_uv and ktc_sigma_uv added in power
   * - uncertain_band_mv
     - six times total_sigma_uv, the headroom band about the trip within which a decision is wrong more than 0.13% of the time

Results
-------

The figures below come from one run of each corner, made with the two job lines of ``make noise`` through records/sim.sh into build/records/noise/, on the working tree of commit 0204fb0 with the bench's sampled window widened to 8 ns. The comparator is the revised one (common source held at V_STORE through precharge, NAND2 line drivers, 0.3 um PMOS), extracted from its layout, and the latch and kit cells were schematics. Both runs ended and none failed.

The first run at slow failed with "the drain gain still rises at the end of the sampled window": the window was 3 ns long, sized for the landed comparator, and the revised comparator hands over to its latch 2.14 ns after the clock pin at slow, so the steepest rise and the peak did not both fit with the edge's offset. The window now spans 8 ns. The run at typical gave the same figures with either window.

.. list-table:: Noise at the code-8 trip, trim word 32 (noise bench, revised comparator extracted)
   :header-rows: 1

   * - Figure
     - tt
     - slow
   * - trip_mv
     - 103.08
     - 90.83
   * - integration_ns
     - 0.513
     - 0.646
   * - handover_ns
     - 1.375
     - 2.137
   * - drain_gain
     - 2.652
     - 3.041
   * - drain_v
     - 1.530
     - 1.317
   * - transconductance_ms
     - 11.697
     - 10.830
   * - drain_cap_pf
     - 2.263
     - 2.302
   * - noise_density_nv_rthz
     - 3.671
     - 3.176
   * - noise_sigma_uv
     - 114.6
     - 88.3
   * - flicker_sigma_uv
     - 17.1
     - 13.6
   * - ktc_sigma_uv
     - 22.8
     - 18.8
   * - total_sigma_uv
     - 116.9
     - 90.3
   * - uncertain_band_mv
     - 0.701
     - 0.542

The input-referred density is 3.57 nV/rtHz at 100 MHz and 121 nV/rtHz at 1 kHz at typical (3.07 and 95.9 nV/rtHz at slow). Flicker noise makes 2.2% of the integrated power at typical and 2.4% at slow. The landed comparator, in the same record on the working tree of commit d7a82f4, gave 122.9 uV at typical and 98.0 uV at slow, with integration times of 0.423 and 0.508 ns; the revised stage integrates longer, because its clock edge is slower (doc/input_stage.rst), and its noise is slightly lower. The drain capacitance of 2.26 to 2.30 pF is close to the 2.1 pF of the landed comparator, whose units were about a tenth wider.

.. list-table:: Shares of the output noise power (noise bench, revised comparator extracted)
   :header-rows: 1

   * - Devices
     - tt
     - slow
   * - reference input units
     - 51.5%
     - 50.3%
   * - sense input units
     - 45.3%
     - 45.2%
   * - source switches
     - 2.1%
     - 3.3%
   * - drain capacitors
     - 1.0%
     - 1.1%
   * - tail
     - 0.1%
     - 0.1%
   * - switch-line drivers, latch, precharge
     - under 0.1%
     - 0.1% or less

The input units make 96% of the noise at both corners, split nearly evenly between the two sides. The tail's noise is common to both sides and cancels in the drain difference.

Trip spread
-----------

The decision at code 8 has a spread of about 0.12 mV (1 sigma) of headroom at typical and 0.09 mV at slow. A decision within about ±0.35 mV of the trip at typical (±0.27 mV at slow) is uncertain, and outside that band it is wrong less than 0.13% of the time. The estimate moves with the definition of the integration time. With the whole span from the clock pin to the peak of the drain gain as the box (1.375 ns at typical), the same density gives about 70 uV instead of 115 uV (white-noise arithmetic on the figures at typical).

The trip searches of the benches bisect to 0.2 mV, which is about 1.7 sigma. ngspice decides without noise, so the trips that the benches report are the noise-free trips. A search on silicon would find a trip anywhere within about ±0.35 mV of it. The decision-time row decides 5 mV past the trip, which is about 43 sigma at typical and 55 sigma at slow, so noise never changes that decision. Against the 10 mV step between codes and the 20 mV trimmed trip-error limit, the uncertain band is small. The schematic of the revised comparator was not run through this record.
