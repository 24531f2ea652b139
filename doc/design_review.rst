Design review
=============

The plan was put through a review before any design work. The reviewers had only the requirements and the plan, and each row below is a case they worked through, given with the figure at which the plan fails and the fix now written into the architecture notes. No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With a 2 : 1 sum of the two output nodes, N(s) has its zeros on the imaginary axis at ±j0.576 (nodes subtracted) or ±j0.997 (nodes added), which is a notch inside the ripple band. Real zeros at ±1 need w5 : w7 = 1 : −2.509. The α7 = 0.337464 of the leap-frog filter paper, Section III, only appears after a mapping to circuit weights.
     - high
     - The output is formed as α5·(V5 − V7) − (α5 + α7)·V7 and built from +2 : −5 unit outputs (one OTA on n5, three on n7), which makes eleven filter OTAs. ``lf7 size`` prints τ, α and the circuit weights and checks for a real root pair at ±1 within 0.5 %.
     - Ideal-gm netlist generated from the structure table, compared with the scipy model at 20 frequencies including 0.576 fc. A unit test on the roots of the netlisted N(s).
     - covered at build step 4. ``kutla lf7 size`` derives D(s) and N(s) from the structure table and fails unless the netlisted zeros are a real pair within 0.5 % of ±1 (they are ±0.9969). ``tests/test_lf7_ideal.py`` compares the ideal-gm netlist with the scipy model at 20 frequencies including 0.576 fc, within 0.01 dB and 0.1 %, and shows that a crossed-over feedback or summation pair fails that comparison. ``tests/test_lf7_size.py`` tests the zero check on both sides of its limit.
   * - R2
     - The loss budget had been worked out on ``lp``. On ``out``, loss at nodes 6 and 7 adds an s term to N(s), and a gain of 20 per output gives 5.1 % ripple. With D(s) pre-distorted the ripple is still 2.9 % at a gain of 30 and 4.3 % at 20. Real mirrors with L = 0.5 µm reach a gain of only 5 to 10 per output.
     - high on SG13G2, medium on SKY130
     - The OTA targets a gain of 40 per output. ``lf7 size`` pre-distorts τ and the output weights together against the whole H(s) at ``out``, adds a weighted node-6 path where it is needed, and predicts the ``out`` ripple per corner from the extracted OTA figures.
     - Ideal-gm netlist with VCCS output conductance at gains of 20, 30 and 40, pre-distorted, with the ripple measured at ``out``. The gdr bench at the hot and low-supply corners.
     - in part at build step 4. The note "lf7: coefficients, reference and the ideal-gm study", section Loss and pole study, runs gains of 20, 30 and 40 per output with and without pre-distortion. Its nodal model reproduces the review's 5.1 % on ``out`` with a loss of 1/20 on every node, which is a gain of 40 per output when two outputs load a node. A gain of 40 per output therefore gives 5.3 % before pre-distortion, 2.15 % with τ fitted to D(s), 1.69 % with τ fitted to the whole H(s) and the weights kept at +2 : −5, and 0.50 % with a node-6 path of −0.13 unit outputs and continuous weights (``make study`` at commit 460ed6b). At build step 6 ``kutla lf7 size`` models every OTA by its extracted complex gm, output conductance and port capacitance at each corner and fits τ with +2 : −5 kept against the whole H(s) at ``out``, and the ``gd`` bench runs at the nine corners on the schematic. The extracted OTA has a gain of 134 a pair at 50 MHz, so the loss is not what limits the ripple there: n1's parasitic is (design note "lf7 on SKY130", commit 8a1a8bf).
   * - R3
     - An OTA pole at 20·fc gives 9.8 % ripple and 5.1 dB boost once the code has retuned fc, and the PMOS mirror poles of real devices sit at 10 to 16·fc. The master balances dc gm only, so the loop would settle about 25 % high.
     - high
     - An integrator phase error at fc within ±1° (loss lead against pole lag) is an OTA target. ``lf7 size`` uses the extracted complex gm. The master ratio is calibrated at tt and its spread over corners is reported.
     - Ideal-gm netlist with a VCCS pole at 20, 50 and 100·fc, retuned by the code search. An OTA bench that prints the phase error at fc.
     - in part at build step 4. The ideal-gm study retunes an OTA pole at 20, 50 and 100 fc by a search on the gm scale and gives 9.81 %, 3.23 % and 1.77 % ripple on ``out`` (5.17, 3.84 and 3.43 dB boost, ``make study`` at commit 460ed6b), as the review predicted. Pre-distortion with a node-6 path brings 20 fc to 0.62 %. At build step 5 the OTA testbench ``lf7_ota_tb-ac`` prints the phase error of a loaded integrator tuned to unity at 50 MHz. In the ``ota-sky130`` run on the schematic it lies from −1.28° to +0.78° over the nine corners and misses ±1° at ``ss_hot_low`` and ``ff_hot_high`` (design note "lf7: unit OTA on SKY130"). At build step 6 the ``port`` bench gives the extracted OTA's complex gm at 50 MHz at every corner, from −2.3° at ``ss_hot_low`` to +3.6° at ``ff_cold_high``, and ``kutla lf7 size`` fits the capacitors with it. That spread moves the boost by 2.4 dB over the corners and takes it outside 2.5 to 3.5 dB at four (design note "lf7 on SKY130", commit 8a1a8bf).
   * - R4
     - Dynamic range on ``out`` over the row's band at 125 °C. The output mirror noise alone sets F ≥ 4.4 on SKY130 and F ≥ 7.5 on SG13G2, which gives 46 to 50 dB against the 55 dB of the specification. Reaching 55 dB would take four to eight times the current that the 8 mA row allows.
     - high
     - The row is unchanged and stays binding. The OTA noise factor is measured and the attempts to lower it are recorded (degenerated mirrors, higher overdrive, current moved to the input pairs). The master is powered down once the loop settles. After three recorded attempts the row may be marked out of reach with its best figure.
     - OTA output-noise bench at ss, −40 °C and −10 % supply, compared with the hand bound 1 + 4γ(gm_p + gm_n)/gm. The noise bench on ``out`` at the slow, hot, high-capacitor corner.
     - in part. ``lf7_ota_tb-noise`` measures F per differential output at every corner of ``ota-sky130``: 66 to 164 on the C-extracted second revision. The comparison with the hand figure was made on the first revision, whose thermal part at ``ss_cold_low`` (44) lay within 1.4 times the hand figure (32) (``kutla:ota_noise_hand``), and its three recorded attempts are in the design note "lf7: unit OTA on SKY130", First revision. The noise bench on ``out`` is not built yet.
   * - R5
     - On SKY130 the ``pfet_01v8`` threshold magnitude is about 1.1 V at ss and −40 °C. A PMOS diode load then needs 1.73 V from a 1.62 V supply, and PMOS input pairs leave the node common mode near 0.2 V. SG13G2 fits with 70 mV to spare.
     - high
     - The input polarity and the output stage are chosen per kit from a headroom table at ``ss_cold_low``. On SKY130 no diode-connected PMOS is placed in the signal path. NMOS signal mirrors, PMOS fixed sources under the CMFB, or a folded input are used instead.
     - OTA operating-point table with Vds − Vdsat of every device at all nine corners. The OTA THD bench at ``ss_cold_low`` with the full input swing.
     - in part at build step 5. NMOS input pairs and a class-A fold into NMOS mirrors leave no diode-connected PMOS in the signal path. ``lf7_ota_tb-op`` prints Vds − Vdsat of every saturated device at all nine corners, quiescent and at both peaks of the THD row's swing. It meets 50 mV at ``ff_cold_low`` and ``ff_cold_high`` only, and the worst device is the control-current source at the hot corners (−96 mV at ``ss_hot_low``). The THD bench runs at every corner with the full swing.
   * - R6
     - The planted C7 fault. With grounded arrays one unit is 1/(2N) of the differential τ7, which is 1.6 to 2.8 % for 18 to 32 units. That gives 1.8 to 2.4 % ripple on the ideal filter, and on a loss-pre-distorted design the fault can even lower the ripple. The master's C_s of 1.5 pF was larger than C7.
     - high
     - The unit size is set by matching and area and is not changed to help the catch. Each array is whole units plus one trim unit. C_s is cut to about 0.75 pF. ``lf7 size`` predicts the ripple with the fault in place. If ``spec:gdr`` misses it, the miss is listed and our per-node capacitance check (extracted netlist against ``size.json``) catches the fault.
     - The fault run on the ideal-gm netlist with the real unit count. Tests of the capacitance check, including a case just past its tolerance.
     - in part at build step 4. The fault run on the ideal-gm netlist gives 4.67 %, 3.17 %, 2.46 %, 1.77 % and 1.43 % ripple on ``out`` for 8, 12, 16, 24 and 32 units per array, and less on a pre-distorted lossy filter, so ``spec:gdr`` is expected to miss the fault at any of these counts. At build step 6 ``kutla lf7 size`` predicts the fault at the real unit count (49 units a side in C7, 0.82 % of τ7): the worst corner moves from 18.90 to 18.95 % and eight corners fall, so ``spec:gdr`` can't catch it. The capacitance check and the fault's entry are open for the layout issue (design note "lf7 on SKY130", commit 8a1a8bf). The trim unit exists: ``caparray`` draws whole units plus at most one fractional trim unit per array in the same style at the array's edge, and the swept array ``caparray_u50f_w16p4_8_ring`` holds its 16.4 : 8 ratio within 0.70 % after extraction at every corner of ``prims-sky130`` (row ``caparray_trim_ratio``).
   * - R7
     - ``pair`` had a common source only. The degenerated pairs of the OTA need split sources, so a pair drawn from it would short MR1 and MR2 and the code would no longer move fc.
     - medium
     - ``pair(sources="split")`` breaks the diffusion at each A/B boundary, and a ``degeneration`` primitive is added. Both are in the primitive sweep.
     - Split-source and degeneration points in the primitive sweep, DRC and LVS on both kits. LVS of ``lf7_ota``.
     - covered at build steps 1 and 5: split-source and degeneration points in the SKY130 primitive sweep, DRC and LVS through signoff; the two split-source input rows of ``lf7_ota`` with mr1 and mr2 between them match the xschem schematic in the LVS of the ``ota-sky130`` run of commit 5caa840
   * - R8
     - Python's argparse rejects the user's line ``--temp -40,27,125`` because it reads the value as an option.
     - medium
     - The command line accepts lists with negative numbers as typed.
     - CLI tests that run the seven command lines of the requirements as typed.
     - covered at build step 1 for the primitive command lines; the negative-number list parser is tested in ``tests/test_cli.py``

Build steps are those of the numbered list in the architecture notes, section Build order.

Second review
-------------

A second review of the fixed plan found four more cases by reading it. Nothing was simulated for these rows, and their figures are hand calculations from the plan's own numbers. The unit OTA of build step 5 carries the fixes of C1 and C4.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - One common-mode loop per OTA cannot control the two nodes that the OTA drives. If the loop senses all four outputs, the node common-mode pattern +d, −d, −d, +d, +d, −d, −d over n1..n7 is invisible to the loops of g1 to g6. If it senses only the forward pair, no loop senses n1. A mismatch of 2 µA into two outputs of 7.5 µS each (gain 40) moves a node common mode by about 130 mV, while SG13G2 has about 70 mV of headroom at 1.08 V.
     - high
     - Each output pair gets its own common-mode loop, which senses the node that the pair drives.
     - Mismatch run at ``ss_cold_low`` that checks the common mode of every node.
     - in part. The second revision of ``lf7_ota`` has one loop per output pair with trim sinks at its cascode sources and trim sources at its outputs, and clamps that keep its diodes near their bias when a node falls. Two OTAs that read each other hold every node within 100 mV after power-up at nine corners and in 16 seeds at ``ss_cold_low`` (``ota-sky130`` rows ``loop_cm`` and ``loop_cm_mc``), and every node of ``lf7`` on its schematic stays within 26.9 mV at the nine corners and within 100 mV in 15 of the 16 seeds (101.5 mV in one, ``lf7-sky130`` rows ``node_cm`` and ``node_cm_mc``). The 50 mV rows ``cm_p`` and ``cm_n`` of one node driven by two OTAs miss in one and two of the 16 seeds (78 and 61 mV), listed as ``ota-sky130:spec:cm_p`` and ``cm_n``.
   * - C2
     - Offset in the master OTA reads as a gm error. With v_r = 100 mV, a 2 % mismatch in one 75 µA output branch is 1.5 µA, or 5 mV at the input for 0.30 mS. The balance then sets gm 5 % wrong, and fc settles near the edges of the 47.5 to 52.5 MHz window before the code step of about 3 % is added. The ``fc_loop`` bench runs with matched devices only.
     - medium
     - The connections of v_r and of the integrator are reversed halfway through each count, so that the offset cancels. The loop bench also runs with the 16 mismatch seeds.
     - Loop bench for ``fc_loop`` with matched devices and with the 16 mismatch seeds.
     - not built yet; rule carried into the part's design and listed in signoff/pending as ``kutla:master_offset_chop``
   * - C3
     - A reset in manual mode (``tune_en`` = 0, ``code_in`` = 0, then ``rst_n`` released) runs the search while the DAC is held at ``code_in``. Every trial reads gm too low, so the search stores 31, raises ``lock`` and powers the master down. When tuning is enabled later, the code jumps to 31 (about 75 MHz at tt) and no new search is run.
     - high
     - While ``tune_en`` is 0 the search is held in reset, with ``lock`` low and the master off. The search starts when ``rst_n`` and ``tune_en`` are both high.
     - Tuner testbench in Icarus and the loop bench, each run with ``rst_n`` released before ``tune_en`` is asserted and in the reverse order.
     - not built yet; rule carried into the part's design and listed in signoff/pending as ``kutla:tuner_manual_reset``
   * - C4
     - The THD and dynamic-range input level of half the tail current (75 µA) can be read in two ways that are a factor of two apart. One reading is ±75 µA on each of ``inp`` and ``inn``, the other is a differential ``inp`` − ``inn`` of 75 µA peak (±37.5 µA per side). The dr figure differs by 6 dB between the two.
     - high
     - The peak is defined once, as a current per side, following the THD measurement in the leap-frog filter paper, Section IV. The OTA output branches are sized for it, and the THD bench prints and checks the ``inp`` and ``inn`` currents separately. The per-side definition is to be fixed when the THD bench is written (build step 6).
     - THD bench, which prints and checks both input currents, and the noise bench at the same input level.
     - in part at build step 5. The OTA THD bench drives I_t/gm peak differentially, which makes each output swing by I_t/2 as in the filter at the per-side input. The filter's THD bench with per-terminal currents is open for build step 6 (``kutla:thd_input_per_side``).

Review of the changes
---------------------

The fixes for C1 to C4 went through one more review, with the requirements and the plan only. The design review of the plan, section Review of the changes, records how each of the five cases below was worked. The Status column says what this project has run for each.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The OTA budget left out the SKY130 fold sources, which feed both the input drains and the mirror inputs. With one mirror input per drain and branches at I_t = 90 µA an OTA draws 0.75 to 0.82 mA, and the block 8.7 to 9.5 mA against 8 mA.
     - high
     - Fold sources counted in the OTA's supply, one mirror input per side, output branches set from the THD row's swing, OTA at most 0.62 mA at full code.
     - OTA supply row at full code in ``ota-<kit>``, and the ``idd`` row of the specification.
     - in part at build step 5. ``lf7_ota`` has one mirror input per side and a mirror gain of 1.5. ``lf7_ota_tb-idd`` at the highest control current gives 0.585 to 0.631 mA over the nine corners and misses 0.62 mA at ``ss_hot_high`` and ``ff_hot_high``. The block's ``idd`` row is open for build step 6.
   * - S2
     - SG13G2 at ``ss_cold_low`` with the THD row's node swing needs 1.15 to 1.19 V against 1.08 V.
     - high
     - SG13G2 runs at gm of at least 0.41 mS, and the headroom table adds twice the per-side swing.
     - Headroom table with the swing, and the OTA THD bench at ``ss_cold_low`` on SG13G2.
     - open for build step 9 (unit OTA on SG13G2)
   * - S3
     - Sixteen seeds of the whole-loop transient per kit on the extracted ``lf7_core`` take 13 to 15 CPU hours.
     - high
     - Loop rows measured in two steps per corner and seed: the search transient on ``lf7_tune``, then an ac run of ``lf7_core`` at the locked code.
     - The measured time of the loop benches in the CI budget.
     - open for build step 8
   * - S4
     - With branches that carry the THD row's swing, and the mirror input and fold noise times the square of the mirror gain, F is 12 to 44 and the dynamic range on ``out`` at 125 °C is 38 to 47 dB.
     - medium
     - Three recorded attempts: degenerated current sources, the largest overdrive, and the mirror arrangement and gain chosen for least noise. The row stays binding.
     - OTA noise bench with F against the hand figure, and the noise bench on ``out``.
     - in part. F is 66 to 164 on the C-extracted second revision, above the review's range. At ``ss_hot_low`` on the schematic 60 % of it comes from the NMOS signal mirrors, more than half of that as flicker noise. The dynamic range on ``out`` predicted from the extracted figures is 37.8 to 39.0 dB (design note "lf7: unit OTA on SKY130", Noise), and the noise bench on ``out`` is not built yet.
   * - S5
     - The master wakes at the start of each search and its bias settles in about 0.45 µs, so the MSB trial reads gm up to 36 % low and the two orders of ``rst_n`` and ``tune_en`` give different codes.
     - medium
     - A fixed wake-up count of at least 0.5 µs after the search is released, and ``tune_en`` synchronised to ``clk_ref``.
     - Loop bench with ``tune_en`` after ``rst_n`` at a corner whose code lies below 16, and the Icarus testbench in both orders.
     - open for build step 8

Review of the filter's plan
---------------------------

The design review of the plan, section Review of the filter's plan, records the five cases below on the ideal-gm study and the choices for build step 6, and how each was worked. The Status column says what this project has run for each.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - Magic's SKY130 deck extracts no diffusion area capacitance and writes the MIM as a device, so the extracted netlist holds a node's wiring alone, and a check against a ``size.json`` that held the whole parasitic would fail a correct layout.
     - high
     - ``size.json`` keeps the MIM, wiring and device parts apart, and the check sums the MIM devices and every extracted capacitor on the node against MIM plus wiring.
     - The check on all seven nodes of the clean ``lf7`` and on the C7 patch, with cases just past half a unit on C1 and C7.
     - in part at build step 6. ``size.json`` holds for every node the MIM (with its ss and ff values), the OTA's own wiring, the filter's wiring allowance and the device part apart (``tests/test_lf7_size.py``). The check itself is open for the layout issue (``kutla:capacitance_check``).
   * - D2
     - A feedback pair swapped in the structure table stops ``lf7 size``, so the fault's build crashes, which is no catch.
     - high
     - The swap is planted where the layout generator wires one instance's ``o2`` and ``o3``, with two named entries, ``lvs`` and a ``spec`` row.
     - Both entries fail on the faulted copy, and the faulted copy's ``size.json`` equals the clean one.
     - open for the layout issue (``kutla:fault_feedback_swap``). At build step 6 the schematic comparison (``kutla.lf7.schematic``) fails on a copy of the netlist with one OTA's ``o2`` and ``o3`` exchanged (``tests/test_lf7_schematic.py``).
   * - D3
     - A minimax over the corners on ripple alone gives a boost of 4.1 to 5.2 dB at every corner with the OTA pole that the ±1° balance asks for.
     - high
     - The fit holds the boost within 2.5 to 3.5 dB at every corner, and the margin rule reads both rows.
     - ``lf7 size`` prints ripple and boost at every corner, and a unit test whose ripple-only optimum exceeds 4 dB.
     - covered at build step 6. ``tests/test_lf7_capacitors.py`` fits a filter with a 2.3° lag and a gain of 40 whose ripple-only fit exceeds 4 dB, and the bounded fit holds 2.5 to 3.5 dB. On the extracted OTA the bound can't be met at four corners, and ``lf7 size`` refuses (design note "lf7 on SKY130", commit 8a1a8bf). The fit starts from three tt fits that hold the boost more or less firmly, because the pattern search of commit 8a1a8bf stays near 4.4 dB in this case when it starts from the loosest alone.
   * - D4
     - A twelfth OTA for a node-6 path breaks the eleven identical units and lowers the worst corner only from 2.14 to 2.10 %.
     - medium
     - The path is dropped; the levers are the OTA's gain and pole and the share at n1.
     - The corner table of ``lf7 size`` with and without the path.
     - covered at build step 6. ``python3 -m kutla.lf7.capacitors`` fits the corners with and without an n6 weight; the path is fitted from the plain fit's capacitors, and its weight of −0.348 unit outputs lowers the worst corner from 19.06 to 18.22 %, too little to pay for a twelfth OTA (design note "lf7 on SKY130", Node-6 path, commit 8a1a8bf).
   * - D5
     - The device part of n1's capacitance moves by about ±4 % over the corners while the MIM moves by +16 and −16 %, so a large share at n1 moves τ1 against every other τ.
     - medium
     - Each corner is evaluated with the MIM and the device capacitance at their own corners, and the share at n1 is limited to what costs a quarter point.
     - The corner table of ``lf7 size`` at the real share, and the ``gdr`` row at ``ss_hot_low`` and ``ff_cold_high``.
     - covered at build step 6 for the sizing. ``lf7 size`` evaluates every corner with the MIM at its cap corner and the device part at its own corner, and refuses n1's share of 70 %, which costs 9.9 points (``kutla:lf7_size_refuses``). The ``gdr`` row runs at ``ff_cold_high`` (30.75 %, commit 8a1a8bf) and latches at ``ss_hot_low`` (first revision).


Review of the unit OTA's second revision
----------------------------------------

The second revision of the unit OTA (push-pull mirror outputs, trims of both polarities, the diode level shift on the degeneration gates) was reviewed by one reviewer with the schematic netlist, a short description and the design benches, while its layout was being drawn. The review's report gives ngspice runs of the schematic at ``ss_cold_low`` and ``ff_hot_low``, and at ``ss_hot_low`` and ``ff_hot_high`` where a case needed it. It found the headroom at ``ss_cold_low`` at the THD row's swing, the degeneration's overdrive at the tuned point (0.20 V at ``ss_cold_low``, 0.34 V at ``ff_hot_low``), the supply of eleven OTAs (6.97 mA with 0.4 mA of bias) and the absence of a latch high to hold. Neither a PMOS follower from ``sa`` (1.08 to 1.27 V above it, against the 0.94 V that the tuned point needs) nor an NMOS follower (its input at 2.11 V) fits 1.62 V. The findings came in after the first layout was drawn. The circuit was then changed for V1, V2 and V5 and laid out again, and the Status column says what the runs of the final commit give.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - At ``ss_cold_low`` the common-mode loops have a second stable point without mismatch. A power-up of two OTAs that read each other settles with every node at 0.47 V. With the reading OTA's inputs cut off, mdp carries 122 µA, mde needs 1.46 V, and mep is left 0.16 V, so it gives 72.6 µA against 79.6 µA in mo1. The trim sources reach only +7.6 µA.
     - high
     - Keep mep in saturation at three times the fold current (wider mde, mdf and PMOS outputs), or a pull-up that acts while a node lies below about 0.8 V.
     - ``ota-sky130`` rows ``loop_cm`` and ``loop_cm_mc`` (power-up transient).
     - fixed. Clamps mxa and mxb (W = 1 µm, L = 0.15 µm, gates on ``vcm``) carry the tail current into ``dp`` and ``dn`` when the input pair is cut off. On the C-extracted layout ``loop_cm`` gives 2.9 to 27.0 mV at nine corners and ``loop_cm_mc`` 10.2 to 76.3 mV in 16 seeds at ``ss_cold_low``, where the layout without clamps gave 617 mV and 7 seeds at up to 936 mV.
   * - V2
     - The trim range is +7.4 / −7.9 µA at ``ss_cold_low`` and +9.2 / −6.0 µA at ``ff_hot_high``, not ±10 µA. At 1.98 V the systematic error is +3.5 to +4.0 µA an output, so with 20 seeds at ``ff_hot_high`` 7 of 40 node sides sit 120 to 233 mV high, where the reading OTA has 5.4 % THD.
     - high
     - Match the Vsd of mde and the PMOS outputs, or lengthen them, then widen and centre the trim.
     - ``loop_cm_mc`` at a high-supply corner as well.
     - in part. The trim sinks rest at 6.25 µA against 5 µA for the sources, which centres the error of the two supplies; ``loop_cm`` at ``ff_hot_high`` is 20.5 mV. On the schematic, 16 seeds at ``ff_hot_high`` give at most 70 mV (outside the repository); the rows run mismatch at ``ss_cold_low`` only.
   * - V3
     - At ``ff_hot_low`` at the THD row's peak, m1 and m3 leave saturation (Vds 0.106 V, Vdsat 0.115 V), because ``dp`` sits one Vgs of mdp up. The THD bench holds every output at ``vcm``, so it misses the 1.74 % that an in-phase output swing of 161 mV gives.
     - medium
     - Raise ``dp`` by about 0.1 V, and add the common-mode error and output swing to the THD bench.
     - ``ota-sky130`` row ``thd``.
     - open. ``thd`` misses at every corner (``ota-sky130:spec:thd``), and the bench does not yet swing the outputs (``kutla:ota_thd_swing``).
   * - V4
     - At 0.18 pF a side with two loops, the common-mode loop has 29° of phase margin and 6.6 dB of gain margin; a 2 µA step overshoots by 70 %. It is 57° at 0.5 pF.
     - medium
     - Compensate at ``ysa``, ``za`` and ``yra``, or take 0.5 pF as the least node capacitance.
     - A common-mode step bench at the least node capacitance.
     - open (``kutla:ota_cm_loop_margin``). One OTA with 0.18 pF on each output overshoots a 2 µA step by 33 % without ringing on the present circuit (outside the repository); the two-loop case was not run again.
   * - V5
     - At ``ss_hot_low`` with 40 µA, mc1 and mc2 work in triode (Vds 0.165 V, Vdsat 0.280 V), because mq1 needs 1.11 V, so the unity frequency stops at 51.9 MHz.
     - medium
     - Widen mq1, mq2, mc1 and mc2.
     - ``ota-sky130`` rows ``fu_high`` and ``saturation``.
     - in part. mc1 and mc2 are three units each and mq1 and mq2 take a sixth of ``ictl``, and mr1 and mr2 are 1.65 µm wide; ``fu_high`` gives 57.4 MHz at ``ss_hot_low`` on the C-extracted layout. ``saturation`` still misses there (4.0 mV) and at six more corners.
   * - V6
     - At ``ff_hot_low`` the sense pairs have 32 mV of margin at rest and work in triode at +161 mV.
     - low
     - Take the sense drains down by a diode of lower Vgs.
     - ``ota-sky130`` row ``saturation``.
     - open (``ota-sky130:spec:saturation``).
   * - V7
     - The description given to the reviewer put the gain at ``ff_hot_low`` at 36, a figure of an earlier variant; the review measured 45 on the netlist it read.
     - low
     - The design note quotes the benches of the commit.
     - The design note "lf7: unit OTA on SKY130", Figures.
     - covered: the note quotes the C-extracted gain of this commit, 49.6 at ``ff_hot_low``.

Stability of the filter
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - ``lf7`` oscillated everywhere: OTA lag, poles never checked.
     - high
     - Lead NMOS behind each capacitor; fit checks poles at three codes.
     - ``lf7-sky130`` row ``stable``.
     - in part: ``fc_high`` misses at hot ss corners; extracted OTA oscillates at full code, ``ff_cold_high``.
