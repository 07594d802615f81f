Design review
=============

The plan was reviewed twice before and during the first cut, by reading it against the
specification and working concrete cases through it. Each fault that held is listed here with
its failing case, its severity, the fix that the design carries and the bench or row that covers
it. The state of each item in the circuit as built is tracked in ``doc/review.md``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Park and gate switches change make-before-break like the drain switches, so every park
       edge ties VG to VDDA (0.2 to 4 pC per step, enabled outputs down about 10%).
     - high
     - am_lpark drives the three gate-side switches break-before-make, 1 ns dead time or more.
     - lpark bench; standby bench
   * - R2
     - Unparking four gates from VDDA puts about 0.15 pC on VG, which only the master can
       remove: 3 to 14% per state.
     - high
     - A pre-charge line VGP from its own replica; the gate sits on VGP for the half clock
       before it joins VG.
     - row standby_shift
   * - R3
     - A latched PD shifter keeps "run" when VDDL is missing.
     - high
     - PD translator with a weak always-on pull-up, so no VDDL reads as power-down.
     - pdclamp bench; start bench, case vddl_late
   * - R4
     - An ungated start-up leg drives 0.1 to 1 uA into the PD clamp.
     - medium
     - PD cuts the leg's bias and injector.
     - row pd_current; ref bench
   * - R5
     - A PMOS gate switch with its body at VDDA is at threshold at ss, -40 C, 2.4 V.
     - medium
     - Transmission gate with the PMOS well tied to the unit gate.
     - path bench at slow
   * - R6
     - The reference sinks see the full supply swing and a stacked cascode does not fit 2.4 V.
     - high
     - Low-voltage cascodes from small bias legs; am_ref's own bench loads IREF with a master
       replica.
     - row line; ref bench
   * - R7
     - Ripple from state-to-state mismatch steps is not budgeted; the unit rule gives 1.07%.
     - medium
     - Units of W*L 16 um2 or more at 0.40 to 0.45 V overdrive; mc prints ripple as context.
     - row state_match; mc bench
   * - R8
     - 21 shifters leak 60 to 200 nA at ff, 125 C, 3.6 V.
     - high
     - PD footer of L = 1 um in am_lsel, long-L devices where they block VDDA.
     - row pd_current
   * - R9
     - A slow edge made by a near-balanced fight has 1.6 ns of delay sigma, 0.18% alone in the
       rotation row's statistic.
     - medium
     - Slow edge from a starved long-L pull-up after the latch flips.
     - row rotation_match
   * - R10
     - About 65 long runs fill a 30-minute CI before layout and flow.
     - medium
     - Benches budgeted by simulated time; HOLD during supply ramps; faults aimed at func.
     - bench timings in the README, CI runs in doc/failures.md
   * - R11
     - 30 mV on the most stressed instance of all lands on a logic device, and the units move
       only about 3 mV.
     - medium
     - The aging bench prints a second scale set by the most stressed current-carrying device.
     - rows aging_drift, aging_drift_analog

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With output 0 disabled, a group pre-charges with its drains open. The units run into
       triode with their drains at VDDA, and on joining they dump their channel and drain
       charge into the next output, which reads about 1% high; no locked row sees it.
     - high
     - A fifth drain switch per unit joins the drain to a dummy summing node SD, held at the
       summing-node level by a dummy cascode and diode, while PRE is high. It opens with the
       slow edge of its own shifter after the drain switch has closed.
     - row standby_shift (standby.shift_pct, at most 0.5%). The standby bench at tt reads
       0.97% with the dump switches held open and 0.29% with them working.
   * - S2
     - At the permitted 1 ns nominal overlap, an assumed 0.7 ns sigma of the handover breaks
       about 8% of handovers before they make, and no row limits the overlap.
     - high
     - The overlap is held to 4 ns or more at every corner and to 20 ns or less, and the
       mismatch run holds every sample to 4 ns.
     - rows overlap_min, overlap_max, overlap_min_mc. The lsel bench over 30 seeds gives an
       overlap sigma of 0.015 ns at tt, and the smallest overlap of the mc run is 6.24 ns.

After the first cut
-------------------

The first cut was read and run at cases that its benches did not cover, and the plan's new
sections (handover charge, start-up, layout of the array) were read against the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - Each handover took about 11 fC out of each output between the switch-on and switch-off
       edges; the output spiked to 30 uA and dipped to 2 uA, ripple 497% at tt.
     - high
     - Two 0.48u compensating devices on each drain and dump switch, one on each side, driven
       by the complementary line (SELT, DMPT) from a second, edge-matched output of am_lsel;
       C_S of 0.47 pF (MOS) on each summing node. The charge per handover is -0.02 fC; the
       ripple left comes from the 100 to 200 ps skew of the two lines.
     - rows ripple (stretch), rotation_match; func ripple_pp_pct at every corner
   * - H2
     - VC, shared by every output cascode and the master's, swung 120 mV at each handover.
     - high
     - VC from a 5 uA NMOS follower with a level shift fed from a VBN mirror, and 1.8 pF (MOS)
       to VDDA; PD stops every new leg.
     - row vc_swing (func.vc_pp_mv, at most 1 mV)
   * - H3
     - Control lines that run along the rows couple into the analog buses once drawn, and the
       schematic's wire loads go to VSS.
     - high
     - Complementary lines routed in pairs over a VDDA plate, buses between VDDA shields; the
       switches drawn with one contact per terminal, away from their gates; the whole-circuit
       benches simulate the extracted array.
     - row vg_swing; am_array rows coupling_vg and coupling_summing
   * - H4
     - Two outputs asleep in alternate positions: two park and unpark pairs a state, the
       enabled outputs shift 0.6 to 0.7%; the row ran EN0 low only.
     - high
     - The standby bench runs EN0 low, 1010 and 0101; the dump shifters follow PARK, so a
       parking group hands over make-before-break. The charge per park and unpark pair is
       1.2 fC (tt) against 4 fC. The dump node's level still follows the number of groups it
       carries, and the row is not met (signoff/pending).
     - row standby_shift (worst of three patterns); path bench q_vg_pair_fc
   * - H5
     - func stopped at 0.2 ns at ff, 125 C, 2.4 V and at ff, -40 C, wcs: the benches held latch
       nodes with .ic at the corner's VDDA.
     - high
     - No held levels: the operating point is the reset state that the inputs force, from
       mid-rail Newton guesses (.nodeset). Every crossing runs.
     - func and the block benches at the four crossings (doc/crossings.md)
   * - H6
     - Capacitance-only extraction and the mismatch cards do not see placement, so a layout
       fault could only show as a DRC or LVS slip.
     - medium
     - A gradient bench: threshold offsets of 0.05 mV/um in x and y over the drawn positions
       read from the GDS; a planted fault swaps two tiles of different groups.
     - row gradient_match; fault swapped_tiles
   * - H7
     - A core that collapses with the rail up keeps the start-up node high and never restarts
       until PD toggles.
     - high
     - A sense device on the core's NMOS gate and a weak long PMOS pull-up re-arm the start-up
       whenever the core current is gone; one small device cuts it in PD. The pull-up is one
       0.3u/1200u device tied to VDDA in PD, not a stack: a stack's floating inner nodes fell
       to -18 V on a VDDA ramp in PD and stopped the case with VDDL late.
     - row ref_startup over the brown-out and forced-collapse cases of the start bench

After the drawn array
---------------------

The design with the array drawn and extracted was read and run at cases its benches did not
cover: a func run with both lines of four select pairs, two summing nodes and a unit gate saved,
the standby bench with other enable patterns, func at two more crossings. The plan's sections
on the select-pair drive, the enable patterns and the floor plan were then read against the
specification (L1 is the one of that reading that bears on the select drive).

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The two lines of a select pair crossed 0.77 to 0.92 ns apart at tt (1.2 to 1.4 ns at
       slow): the falling line was pulled hard, the rising one through a weak PMOS, into drawn
       lines of 128 and 150 fF that the lsel bench loaded with 40 fF. Each handover moved 1.3 to
       2.6 fC in and out of an output.
     - high
     - Both lines swing to a select rail VSH just above the switch's channel (am_selrail, a
       drain-switch replica at 0.16 nA per square) and move from one timing node, each with a
       pull-down, a follower from VDDA and a late keeper to VSH (am_lsel). The gross charge fell
       to 1.0 to 1.7 fC; the 0.3 fC row is unmet, and ideal drivers show the rest lies in the
       array as drawn (doc/failures.md).
     - row handover_charge; lsel bench (pair skew and edge times with the drawn loads); rows
       vg_swing and ripple
   * - K2
     - The standby row ran three named patterns; the pattern classes 0011 and 0001 shifted the
       enabled outputs 0.44 to 0.50% and 0.67 to 0.71%. SD's level followed its current, and
       each park and unpark tie shared that difference with every enabled summing node.
     - high
     - am_dumphold holds SD at the summing nodes' level whatever its current (a flipped voltage
       follower sensed by a quarter output cascode on VC); the standby bench runs one pattern of
       each of the four classes.
     - row standby_shift over 1110, 1100, 1000 and 1010; dumphold bench
   * - K3
     - The array is 497 by 186 um for 835 um2 of diffusion; its 60 control lines run about
       400 um (120 to 150 fF each), which is what the select drivers move.
     - medium
     - Open: the floor plan of the macro (lines under 200 um, macro within 60,000 um2) comes
       with the drawn drivers.
     - area and line capacitance of the macro's configuration, when it exists
   * - L1
     - Matched mid-rail crossings of full-swing lines leave the channel charge uncancelled:
       the switch's channel forms in the low part of SELB's fall while the compensating devices
       give theirs back in the low part of SELT's rise.
     - high
     - The swing ends just above the channel (VSH from the replica), so channel and overlap
       charge follow the same part of both edges. A scratch run with equal full-swing edges
       crossing within 30 ps still gave 2.35 fC.
     - row handover_charge

After the drawn drivers
-----------------------

The design with the array, the shifters, the gate-side drivers, the clamps and the select rail
drawn and extracted was run at cases its benches did not cover: func at tt with the current at
the load saved, and func with a capacitor from each output to VSS added in the bench (1, 3 and
5 pF). The new sections of the plan (output filter, programmable output range with the filter
in mind, floor plan) were then read against the specification and the netlists. M5 and M7 belong
to the programmable output range and M8 to the floor plan, later steps of the plan's order of
work.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The ripple was the handover's charge reaching the load unfiltered: two sub-nanosecond
       spikes and a step for the overlap, 31.8% peak-to-peak at tt. C_S is held at 0.23 pF by
       the aging row, because at each overlap it trades the aged cascodes' offset between two
       outputs.
     - high
     - C_O, about 3 pF of cap_cmim from each output to VSS in am_filtcas, where no switch ties
       two outputs; the compensating devices at 0.44u take back the unit drains' charge that
       made the step.
     - ripple row at tt (met with over 2x margin), printed at slow and fast
   * - M2
     - The unit gate's swing (0.55 mV against the project's 0.1 mV) had no traced path: the
       unit drain's step through C_gd, or the drawn control lines' coupling into the gate nodes
       behind their switches.
     - medium
     - A scratch run with that coupling removed from the extracted array separates the two
       (doc/failures.md); the array's layout shields the gate nodes from the lines it showed.
     - row vg_swing
   * - M3
     - The select rail's replica loop had 2.3 and 0.4 dB of gain at ss, -40 C, 3.6 V and ff,
       -40 C, 3.3 V: the follower XMNR's body effect left GHR 61 to 71 mV under VDDA and XMGH in
       triode; GH's source XSGH, biased from VBP, was out of saturation there too and carried
       GH's dips into the reference and VC (1.21 and 1.23 mV).
     - high
     - XMNR and XMVN in isolated p-wells, each body at its source; XSGH on a bias chain of its
       own.
     - railloop and func at the five crossings (doc/crossings.md); row rail_stability
   * - M4
     - A capacitor to VSS keeps a handover's net charge, and the measure's 100 ns window held
       part of a filtered response: the 0.3 fC row could read met while the net stayed.
     - high
     - The measure integrates over five output time constants (0.9 us) with its baseline
       through the state means outside that span, and fails where that does not fit in a state;
       the step for the overlap, traced to the unit drains' charge, is cut at the source
       (step times overlap 0.06 / 0.19 / 0.22 fC per output at tt / slow / fast).
     - row handover_charge at tt, slow and fast, with handover_net_fc beside it
   * - M5
     - am_dumphold's replica bias XIB stays at the 5 uA setting when the output range changes:
       SD 0.06 to 0.15 V off the summing nodes at 2.5 and 10 uA.
     - medium
     - XIB from switched sink units on the range's translators.
     - the programmable output range (later step): standby at RANGE 0 and 3, EN = 0001
   * - M6
     - A waking output still owed C_O its charge when the standby bench measured it: about
       0.58% of its rotation at slow with 5 pF.
     - medium
     - tau_O, C_O over the diode load's gm, held under 0.18 us at every corner (62 to 80 ns
       with 3 pF at the outputs' currents, at most 138 ns at 2 uA); a waking output within 1% of its
       rotation average 1 us after its unpark edge.
     - rows out_tau (outfilter bench) and wake (standby bench) at tt, slow and fast; row
       standby_shift with the woken output
   * - M7
     - The output range's CI budget did not close: about 230 CPU-minutes.
     - medium
     - CI cut first to 150 CPU-minutes; one 5 to 10 uA change in CI, the longer sequence on the
       model.
     - CPU time of .ci/run on a clean clone (README); the range's runs in a later step
   * - M8
     - The MIM plates and the area budget could not be drawn as written: cap_cmim's Metal5
       plate faces the Metal4 control lines.
     - medium
     - C_O written OUT first and VSS second (the Metal5 plate on VSS), C_F and C_P with VDDA
       second; the macro's budget block by block.
     - the schematics now; the drawn filter and the floor plan (later steps)
