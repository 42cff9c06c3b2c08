.. ============================================================================
.. design_review.rst    Review findings, their fixes and what covers them
.. ============================================================================

Design review
=============

1. Scope
--------

The plan of roadbed (roadbed architecture) had two reviews before any
block was built. The first review, "Design review of the first plan", found
eleven faults. A second review of the plan and the specification filed three
more cases. After the first primitives landed, "Layout review of the first
primitives" found five faults that DRC, LVS and extraction cannot see, and
"Review of the changed plan" five more, and "Review of the common-mode loop
plan" five on the slice's loop. The move of the blocks' sign-off to
the capacitance extraction and the compact dac6 floorplan had a review of
their own, "Review of the extraction choice and the dac6 floorplan", with
five findings. Each finding is listed below with its
failing case, its severity, the fix and the test or run that shows the fix. A
row whose test is not built yet names the part that brings it, and its item
stands on signoff/pending where the locked list has one.

The parts named below follow the order of work in roadbed architecture,
section 6: the primitives (step 1, built), pair and guard ring (step 2,
built), the primitive repairs of the layout review, the sizing study and
source array (step 3), the decoder and static bench (step 4), the dac6 layout
(step 5), the transconductor schematic (step 6), the tuneslice layout
(step 7) and the crossings and long Monte Carlo (step 8).

2. First review
---------------

The eleven findings of "Design review of the first plan" are listed below,
most serious first, with the state of their cover in this repository.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A vcm replica of an input device over a tail source, or over a tail
       diode, cannot set vcm (0.26 V per 2 % current error, or vcm above
       the supply).
     - blocking
     - The lower replica element is a triode nfet_01v8 fed by a scaled copy
       of the tail current. The second review (case 1 below) replaces the
       triode with a self-cascode.
     - Built in the sizing study on the slice schematic. ``make sizing``
       simulates the slice at codes 0 and 63 at all five corners and
       prints the tail's Vds minus Vdsat minus 50 mV (at least 0.111 V)
       and the load's Vsd minus Vdsat minus 50 mV (at least 0.123 V). 5 %
       of the replica current taken away or added moves vcm by at most
       6.5 mV (Sizing study, section 5). The slice benches come with
       step 6. Pending: ``tuneslice:spec:*``.
   * - 2
     - Gm was undefined and the tails were 2.5 to 5 times too large, so
       gm_low failed at every corner.
     - blocking
     - Gm is the current of one output per differential volt (gm/2 of a
       simple pair), with a tail of about 3 uA at code 0 and 9 uA at
       code 63.
     - Partly built. ``make sizing`` prints the corner spread at equal
       current, the tail span and Gm over gmc from slice operating points
       at codes 0 and 63 at all five corners: at most 0.560 at code 0 and
       at least 1.353 at code 63, from an ac run that agrees with gm/2 of
       the operating point to 0.1 % (Sizing study, sections 4 and 5).
       tests/test_sizing_study.py checks gmc against 2 pi 2 MHz 2 pF by
       hand. The gm bench comes with the tuneslice schematic (step 6).
       Pending: ``tuneslice:spec:*``.
   * - 3
     - No bench closed the common-mode loop, so swapped CMFB inputs or a
       ringing loop would sign off.
     - serious
     - gm and hd3 tie the outputs to vcm for AC only, and a cmfb bench
       runs with free outputs from 0 V and from vdd.
     - Partly built. The loop study closes a MOS common-mode loop on
       both candidates and starts it from both rails (Common-mode loop of
       the transconductor slice). The cmfb bench of the slice (step 6) and
       the fault cmfb_inputs_swapped (step 7) are not built. Pending:
       ``tuneslice:spec:*``, ``fault:cmfb_inputs_swapped``.
   * - 4
     - A dead binary unit still raises the output by about 1e-5 LSB, so a
       missing code counted as monotonic.
     - serious
     - A step rises only above monotonic_step_lsb = 0.1 LSB, which the
       locked dac6 and tuneslice corners carry as a parameter.
     - Partly built. tests/test_linearity.py holds a step of exactly
       0.1 LSB, which is not rising, one just over it, which is, and a
       dead unit's +1e-5 LSB step, which is not; the static bench's post
       reads the step from the configuration's corner parameter. On the
       C-extracted dac6 every code step rises at all five corners and in
       40 of 40 samples (bias DAC datasheet, sections 9 and 10), and the
       rows monotonic_corners and monotonic_samples gate in its sign-off.
       The fault binary_drain_via_removed erases, in the layout only, the
       via stack that joins one of b2's four units to its drain bus; on the
       patched block the static bench finds code 4 no higher than code 3
       (DNL 1.026 to 1.028 LSB, not monotonic at all five corners), and its two
       entries are caught by spec:monotonic_corners and spec:dnl_corners
       (bias DAC datasheet, section 11).
   * - 5
     - Halving W of one unit of eight gives a carry DNL on either side of
       the bar, and a finger under 0.84 um halves below the model.
     - serious
     - The fault halves all eight sources of one unary segment, and the unit
       finger is at least 0.84 um.
     - Built. The device check refuses a finger under the model's
       0.42 um minimum (tests/test_devices.py, w = 0.415 um). The fault
       unary_w_halved (tests/faults/unary_w_halved.patch) draws and
       netlists every finger of segment u4 at half W, 2 um, and the dac6
       sign-off catches it in spec:dnl_corners (bias DAC datasheet,
       section 11).
   * - 6
     - A short made through the generator's own calls reaches both views,
       so LVS passes.
     - serious
     - Connectivity faults insert or remove raw shapes in the layout only.
     - Built. binary_drain_via_removed and unary_gate_short insert or
       erase raw shapes after the generator has drawn the block, and both
       fail LVS while DRC passes. unary_gate_short is caught by lvs; its
       second entry, on spec:dnl_corners, is not, because the static bench
       prints no figure for the shorted block (bias DAC datasheet,
       section 11). Pending: ``dac6:faults:unary_gate_short_dnl``.
   * - 7
     - Wildcard pending rows let a met row be listed again, so a
       regression could end SIGNOFF OPEN with CI green.
     - serious
     - The locked list names checks of unbuilt blocks only and is narrowed
       after each block's first whole run.
     - Built for prims. The lock check runs in every signoff run made
       from a checkout with ../shared beside it, as in .ci/run on a clean
       clone. Without ../shared it reads LOCK N/A and compares nothing, so
       a run there can end SIGNOFF PASS without the locked limits. The
       rows mirror_copy, mirror_p_copy and pair_offset are not on the
       pending list, so a miss ends prims in SIGNOFF FAIL and fails
       .ci/run. ``prims:spec:pair_offset*`` was dropped once pair_n was
       built and met the row. The rows
       ``dac6:drc``, lvs, pex and faults and the same rows of tuneslice were
       dropped, because nothing fails under them while the cells have no
       layout; their checks gate as soon as a layout is listed. The rows
       ``dac6:spec:*`` and ``layout:dac6`` were dropped once the wired
       dac6 met every row on its extracted netlist.
   * - 8
     - The DAC output inside the slice rests at the diode's Vgs, which cuts
       the full-code current by 4.6 % to 6.8 % while compliance still
       passes.
     - serious
     - The diode carries only the DAC current and is wide; iout at code 63
       stays at most vdd - 0.35 V.
     - Partly built. In ``make sizing`` the iout node at code 63 rests at
       most at 0.669 V (ss -40 C), 0.061 V under vdd - 0.35 V, at all five
       corners (Sizing study, section 5). tuneslice static at ss comes with
       step 7. Pending: ``tuneslice:spec:*``.
   * - 9
     - Degeneration for HD3 cuts the gm span below the 1.86 needed.
     - serious
     - HD3 stays a stretch row; degeneration only if the span still closes.
     - Not built. gm and hd3 benches (step 6). Pending: ``tuneslice:spec:*``.
   * - 10
     - The supply budget left out the base-current branch and counted iref
       twice.
     - minor
     - Supply is the current into vdd; budget 33.25 uA.
     - Partly built. ``make sizing`` sums the branch currents into vdd of
       one operating point at code 63 at every corner, and their sum must
       equal the vdd source's current: 32.02 uA at most (ff 85 C), with
       the CMFB counted at its planned current (Sizing study, section 6). idd_full_ua comes with step 6. Pending:
       ``tuneslice:spec:*``.
   * - 11
     - The static bench already exceeds its time budget.
     - minor
     - Each code is held only until the residue is below 0.01 LSB; the CI
       time of each step is recorded.
     - Built. The static bench steps the code through the decoder under
       d_cosim with a hold of 150 ns, set from the extracted block at
       ff 85 C (row X2), and its post fails any code that has not settled
       to 0.01 LSB in the first half of its hold. CI time budget, section
       2, records the time of each CI step, with the dac6 sign-off on the
       C-extracted block.

3. Second review
----------------

The three cases of the second review were each run in a short study, whose
decks and report are in studies/ (report: "Plan review cases", run with
``sh run_cases.sh``). All three held for the plan. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A triode replica device with its gate at vdd cannot serve both
       codes. Sized for 0.15 V at 3 uA it saturates near 5 uA and has no
       operating point at 9 uA; sized for 9 uA its drop at 3 uA is 0.042 V
       at ss -40 C, below the tail's Vdsat. Its drop rises 3.4 to 3.8 times
       for the threefold current step.
     - blocking
     - The lower replica device is a self-cascode, its gate on vcm. In the
       study a 2.2/1.2 nfet_01v8 drops 0.156 V to 0.215 V over both codes
       and five corners, and vcm stays within 0.643 V to 0.828 V.
     - Built in the sizing study. The lower element is a self-cascode pair
       of two 1/1.5 nfet_01v8 devices with their gates on vcm, fed with the
       current of one input finger. At codes 0 and 63 at all five corners
       vcm lies within 0.638 V to 0.826 V, the tail margin is at least
       0.111 V and the load margin at least 0.123 V (``make sizing``,
       Sizing study, sections 4 and 5). The slice benches come with
       step 6. Pending: ``tuneslice:spec:*``.
   * - 2
     - A common-mode loop that rings can pass cm_start read as the first
       entry into the 20 mV band: the synthetic case enters at 194.7 ns and
       leaves the band for the last time at 5009.8 ns, against a 2000 ns
       limit. The settle bench has the same gap.
     - serious
     - start_ns and settle_ns are the last instant outside the band, with
       an observation time after it; vocm_err_mv is the worst error over a
       final window. Each is tested on a ringing waveform.
     - Partly built. The dac6 settle bench reads settle_ns as the last
       exit from the 1 LSB band with 1 us of observation after it, and
       tests/test_linearity.py holds a ringing waveform whose first entry
       would pass and whose last exit fails. The cmfb bench comes with
       step 6. Pending: ``tuneslice:spec:*``.
   * - 3
     - The gating corners miss ss -40 C and ff 85 C. The DAC unit's
       compliance is worst at ff 85 C (3.09 % against 2.32 % at ss 85 C
       for the probe unit), so a unit above about 1.5 % at ss 85 C passes
       every gating corner and fails the 2 % limit.
     - serious
     - Every configuration holds its rows at two more corners, ss_cold
       (ss, -40 C, high R and C) and ff_hot (ff, 85 C, low R and C), at
       1.08 V.
     - Built for prims and dac6. signoff/prims.toml, dac6.toml and
       tuneslice.toml list both corners; the prims rows are met there
       (roadbed primitives, sections 14 and 15), and so are the dac6 rows
       on its extracted netlist (bias DAC datasheet, section 9). The
       tuneslice rows gate at them once built. Pending:
       ``crossings:run``, until the slice exists.

4. Layout review of the first primitives
----------------------------------------

The five faults of "Layout review of the first primitives" are listed below,
with the state of their cover. Roadbed architecture, section 2.5, holds the
layout rules that follow from them, and roadbed primitives, section 10, states how
the primitives keep them. The runs named are ``signoff run
signoff/prims.toml`` and ``make stress NAME=prims`` on the commit that
closes the primitive repairs (roadbed primitives, section 13).

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - Diffusion stress differs between matched fingers, and neither the
       netlist nor Magic's extraction sets sa and sb, so mirror_n's copy
       error of +1.49 % is invisible.
     - serious
     - Every unit stands on a diffusion island of its own with the same
       dummies at both ends, every finger's sa and sb are written into the
       netlist, and an own stress check holds every matched group to
       0.1 % (mirrors) or 20 uV (pairs).
     - Built. ``make stress NAME=prims`` passes on all ten matched groups
       with a spread of 0 (tests/test_stress_layouts.py). The check fails
       on mirror_n with one dummy removed, on the first mirror_n layout and
       on the one-row shared-diffusion pair, and on its own cases just past
       each limit (tests/test_stress.py). With layout sa and sb, the
       schematic benches move the copy error by under 1e-9 % and the pair
       offset by under 1 uV (tests/test_stress_bench.py). Planted fault
       ``dummy_dropped``.
   * - L2
     - interleave() falls back to a plain spread for two or more odd unit
       counts, so (1, 3) gives B A B B.
     - serious
     - With two or more odd counts a centred order is searched for, and a
       ratio without one is refused with an error that names the ratio and
       says to double the fingers.
     - Built. tests/test_mirror.py and tests/test_layout_rules.py refuse
       (1, 3) and (1, 1, 1) at fingers=2, build (3, 3, 1) at fingers=2
       with equal centroids, and check cell.centroids in every mirror test.
   * - L3
     - Tap rows are strapped in li only, about 1.8 kOhm end to end.
     - serious
     - The tap row lies lowest in the cell with a met1 strap over its whole
       length and mcon at a 0.36 um pitch, and the b port is the whole
       strap.
     - Built. tests/test_layout_rules.py measures the strap's cover of the
       tap's li and the mcon pitch from the GDS, and reports a doubled
       pitch on a copy with every second mcon removed.
   * - L4
     - No tiling contract: abutted cells break m1.2 and nwell.2a, and
       place(mirror=True) flips about x = 0.
     - serious
     - prBoundary on every cell, each drawn layer half its governing
       spacing inside it; place() puts the boundary's lower-left corner at
       (x, y), mirrored or not.
     - Built. The cell abut of prims abuts nine kinds of cell beside and
       above every kind and beside its own mirror image, and is clean in
       drc and lvs. Planted fault ``boundary_shrunk``.
       tests/test_layout_rules.py checks the boundary and place().
   * - L5
     - The gate-tied reference rail runs beside out1 but not out2.
     - serious
     - Mirror rails from the top are d_ref, s, and every output between two
       s rails; pair rails are da, s, db.
     - Built. tests/test_layout_rules.py checks each output rail's
       neighbours from the GDS for one, two and three outputs and for the
       pairs.

5. Review of the changed plan
-----------------------------

The five cases of "Review of the changed plan" are listed below, with the
state of their cover.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - An ideal reference on the PMOS diode gives a false operating point
       (vbp at -2.2e5 V at ss -40 C and ff -40 C).
     - serious
     - iref sinks into an nfet_01v8 diode mirrored into the PMOS replica,
       and every bench checks vbp, vcasc and the LSB.
     - Built. ``make sizing`` finds the bias without
       start aids at all five corners, and a supply ramp from 0 V ends
       within 1 mV and 0.1 % of it (Sizing study, section 3). Every dac6
       bench's post fails the run when vbp or vcasc leaves 0 V to vdd or
       the LSB is more than 20 % off 250 nA (tests/test_benchpost.py, vbp
       at -0.01 V and at vdd + 0.01 V, an LSB 21 % off); the C-extracted
       dac6 passes it at all five corners and in 40 of 40 samples (bias
       DAC datasheet, sections 9 and 10).
   * - R2
     - With the trapezoidal method the output alternates between 22.4 and
       9.1 uA 10 us after a 0 to 63 step.
     - serious
     - method=gear in every transient bench, and a held code compared with
       an operating point.
     - Built. The dac6 settle bench runs with gear and
       compares the end of every held code with that code's operating
       point within 0.01 LSB, and the static bench compares code 31 of its
       sweep with its own operating point (tests/test_benchpost.py, a held
       point just over 0.01 LSB off fails). Both pass on the C-extracted
       dac6 at all five corners (bias DAC datasheet, section 9).
   * - R3
     - Rule 2 as first written refused the user's own source_array call.
     - serious
     - Single-unit segments are exempt.
     - Built. tests/test_array.py draws the user's call
       ``source_array(unit='pfet_01v8_lvt', w=2, l=2, bits=(3, 3),
       centroid=True)``, with b0 and the spare on the central pair, and
       array_p and array_s sign off in prims (roadbed primitives,
       sections 8 and 13). The mirror refuses every order whose centroids
       differ, because a mirror has no spare site.
   * - R4
     - A one-row D A B B A D pair of nfet_01v8_lvt 4/1 gives -2.3 % of
       current from diffusion stress, and any shared diffusion gives
       unequal sets of sa and sb.
     - serious
     - One island a unit, with the same dummies at both ends; the stress
       check works per device with limits of 0.1 % and 20 uV.
     - Built. The check fails on that pair (2127 uV at gm/Id 5 /V) and
       passes on pair_n and pair_nr with an offset of 0
       (tests/test_stress_layouts.py). Drawn with sa and sb, the
       shared-diffusion pair gives 1209 uV in the pair bench, against
       1217 uV from the check's threshold term at the bench's gm/Id.
   * - R5
     - The switch used as the cascode fails settling.
     - minor
     - The variant is dropped.
     - None needed.

6. Review of the extraction choice and the dac6 floorplan
---------------------------------------------------------

The five findings of "Review of the extraction choice and the dac6
floorplan" are listed below with the state of their cover.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - X1
     - The RC extraction keeps a resistor at every contact (51,234 on
       array_p, 49,514 on the well and ring net), so a co-simulated static
       run on it would take about 70 minutes.
     - serious
     - The blocks sign off on the C extraction; the array's IR drop is held
       by the prims rows on the RC-extracted array_p, and the RC operating
       points of dac6 are compared once outside CI.
     - Built. signoff/dac6.toml takes parasitics = "c" with the reason in
       a comment, and array_seg_copy in prims holds the RC array. One
       DC sweep of every code on the RC-extracted dac6 (62,761 resistors)
       at tt gave DNL and INL within 0.001 LSB of the C extraction's and
       an LSB 0.47 % lower, under the 0.02 LSB that would need an
       explanation (bias DAC datasheet, section 8).
   * - X2
     - On the C extraction the static bench fails its own 0.01 LSB settling
       check with a 50 ns hold, at tt and at ff 85 C.
     - serious
     - The hold is set from the extracted block at ff 85 C, and the
       0.01 LSB check stays.
     - Built. The hold is 150 ns; the slowest code of the extracted block
       settles in 56.5 ns (ff_hot) and every code passes the check at the
       five corners and over 40 samples in the dac6 sign-off (bias DAC
       datasheet, sections 7 and 9). The settle bench holds code 63 for
       12 us, because the vbp tail left it 0.0109 LSB from its operating
       point 3 us after the step at ff_hot.
   * - X3
     - A project row on signoff/pending for an RC difference is refused by
       the lock, so CI would fail exactly when the comparison finds
       something.
     - moderate
     - The RC comparison goes into the datasheet and this table, never
       onto the pending list.
     - Built. The comparison stands in the bias DAC datasheet, section 8,
       and in row X1; signoff/pending holds no row for it.
   * - X4
     - Asking the stress check to pass on cascodes and switches conflicts
       with their finger counts, and buys nothing.
     - moderate
     - Only devices that set a current or an offset form matched groups:
       the array units with the vbp replica, and the iref mirror.
     - Built. blocks/dac6.py records the array units with the replica's
       four units as one group and says where it writes the groups that
       cascodes and switches form none; ``make stress NAME=dac6`` passes
       on the three groups, and tests/test_dac6.py checks the groups.
   * - X5
     - array_p in prims was fixed at 4/12 while dac6 takes its unit from
       blocks/sizing.toml.
     - minor
     - array_p takes its unit from blocks/sizing.toml.
     - Built. blocks/prims.py reads the unit with the reader of
       blocks/dac6.py, and the prims sign-off runs its array rows on it.

7. Review of the common-mode loop plan
--------------------------------------

The five findings of "Review of the common-mode loop plan" are listed below
with the state of their cover. The figures are those of the common-mode loop
study (``make loop``, doc/cmloop.rst), on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - cm_error of the replica-trimmed loop fails in a third of the
       mismatch samples (sigma 26.5 mV at tt, code 63).
     - serious
     - The slow path senses the slice's own outputs with a pair of about
       4 mV offset sigma or less; the fast path sets the phase margin
       with more than one load finger of range; cm_error is held over 40
       samples at tt and ff 85 C at codes 0 and 63.
     - Built in the loop study for both candidates. The slow path senses
       the slice's own outputs through two nfet_01v8_lvt 4/2 pairs; the
       fast path has a tail a side and a range of 1.29 load fingers a side
       on the DAC-tuned candidate. Over 40 samples at tt and ff_hot, codes
       0 and 63, the chosen DAC-tuned loop keeps 160 of 160 within 20 mV
       (worst +9.1 mV, sigma 2.6 to 2.9 mV), and the doublet's last loop
       160 of 160 (worst +12.9 mV) (Common-mode loop of the transconductor
       slice, section 2 and the mismatch sections; ``make loop`` at commit
       a98c904). The slice's cmfb bench comes with the tuneslice
       schematic. Pending: ``tuneslice:spec:*``.
   * - C2
     - The probe's mismatch figures rested on an ideal 10 kohm between
       the outputs.
     - serious
     - The cmfb bench puts a second slice wired as the damping cell on
       the outputs as the differential dc path.
     - Built in the loop study. Every attempt runs with the 2 pF floating
       Cm and a following slice, and the chosen loop of each candidate
       with a second slice core wired as the damping cell, whose own
       current is left out of the supply figure. The gm and hd3 benches of
       the slice come with its schematic. Pending: ``tuneslice:spec:*``.
   * - C3
     - cm_start misses 2 us when the slow path's MOS capacitor starts
       discharged.
     - moderate
     - The slow path's capacitor is preset at enable, and the loop is
       started once with every loop capacitor discharged.
     - Built in the loop study. The slow path's capacitor and the vcm
       filter are preset while enable is high, and every point starts from
       both rails with the capacitors at their operating point and
       discharged. The chosen DAC-tuned loop leaves the 20 mV band by
       1.60 us at worst. The doublet's scaled loop misses it. With vn
       preset from vcm, started discharged it stays outside the band at
       tt, code 0, with the vcm filter and takes 4.77 us at ff, code 0,
       without it, because the discharged capacitors pull vcm, whose
       replica carries 0.27 uA at code 0, towards 0 V through the preset
       gates. With the preset taken from eight switched DAC units into a
       diode (attempt doublet_preset) the discharged starts at code 0 end
       in 1.07 to 2.10 us, but the preset level lies away from vcm, so the
       starts with the capacitors at their operating point take 1.51 to
       2.73 us and none settles at ss_cold, code 0. These misses are
       listed in the loop study's attempts.
   * - C4
     - The supply has almost no margin under mismatch (6 of 40 samples
       over 50 uA at ff 85 C).
     - moderate
     - About three sigma of margin at ff 85 C, with the base diode and its
       feed built from several matched units.
     - Partly built. Over 40 samples at ff_hot, code 63, the chosen
       DAC-tuned loop's slice draws 45.21 uA with a sigma of 1.14 uA
       (worst 46.96 uA), so mean plus three sigma is 48.61 uA; the
       doublet's last loop 43.11 +- 0.95 uA (45.97 uA at three sigma). The
       base diode and its feed are still one 4/2 diode fed by two DAC
       units, as in the probe.
   * - C5
     - The probe's worst phase margin was not the floor (36.1 degrees
       under mismatch at ff 85 C, code 0), and the one-sided trim fell
       to 0.03 uA in one sample.
     - minor
     - Phase margins come from the 40-sample runs at ff 85 C, and the
       fixed sinks keep the trim from reaching zero.
     - Built in the loop study. The least phase margin over the 160
       samples of the chosen DAC-tuned loop is 54.2 degrees on the fast
       path (ff_hot, code 0) and 66.9 degrees on the slow path, and its
       trim current never falls below 0.29 uA. The doublet's last loop
       falls to 44.0 degrees (ff_hot, code 0) and its steering current to
       0.05 uA, under the study's 45 degree goal. Supplies other than
       1.08 V were not run.

8. Rules for parts not built yet
--------------------------------

The second review sets the rules below for parts that later steps build.
Each stands in the reason of its pending row too.

* The vcm replica's lower device is a self-cascode nfet_01v8 with its gate
  on vcm. The sizing study prints the tail's Vds minus Vdsat and the load's
  Vsd minus Vdsat minus 50 mV at codes 0 and 63, at every corner.
* The cmfb bench reports start_ns as the last instant that the output
  common mode lies outside 20 mV of vcm, and fails unless the run
  continues at least 1 us past it. vocm_err_mv is the largest error over
  the last 1 us of the run.
* The settle bench reports settle_ns as the last instant that the current
  lies outside 1 LSB of its final value. Its check is tested on a ringing
  waveform as well as an RC step.

9. Budgets of the plan
----------------------

The matching and headroom budgets of roadbed architecture, sections 4.1
and 4.3, are held by ``make sizing`` on the schematic of one unit and of the
slice, at all five corners. The rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Limit
     - Figure
     - Run
   * - Unit-to-unit sigma of the DAC unit
     - at most 1.5 %
     - 1.34 % (source 4/12)
     - Sizing study, section 2; 40 samples, tt, 1.08 V, seed 7
   * - Compliance of one unit, 0.3 V to vdd - 0.3 V
     - at most 1.5 %
     - 1.28 % (ff 85 C)
     - Sizing study, section 2
   * - Tail Vds above Vdsat plus 50 mV
     - at least 0
     - 0.111 V (ss -40 C, code 0)
     - Sizing study, section 5
   * - Load Vsd above Vdsat plus 50 mV
     - at least 0
     - 0.123 V (ss 85 C, code 63)
     - Sizing study, section 5
   * - DAC diode at code 63 below vdd - 0.35 V
     - at least 0
     - 0.061 V (ss -40 C)
     - Sizing study, section 5

10. Other findings
------------------

The second review's study found that the headroom table of roadbed
architecture, section 4.1, labels its second row as the gate voltage from
vdd, while the probe prints the gate voltage to ground. The source-to-gate
voltage is 1.08 V minus the listed value. The plan is not part of this
repository and is left as it is.

The stress check's simulation comparison found that ngspice 45 carries only
the threshold part of the kit's length-of-diffusion effect. The kit's cards
are BSIM4 version 4.5, and ngspice's model code for that version sets the
mobility again from mulu0 after its stress block, so the mobility factor
that ku0 defines is lost. A finger on a card copy with kvth0 and kvsat set
to 0 draws the same current at sa = 0.29 um as with no stress. Every bench
with sa and sb therefore understates an unequal layout, the review's own
figures of L1 and R4 included. The stress check keeps the mobility factor,
which has the same sign as the threshold term in all three devices, so its
figure is the larger one (roadbed primitives, section 11).
