Design review
=============

The table holds the faults found in the plan of licpoly before design, by
hand and numpy calculation with no circuit simulated (DR1 to DR11), and the
cases found in a second reading of the plan and the specification (R1 to
R4) and in a reading of the first transistor-level circuit, each shown by a
single-corner simulation of the schematic (R5 to R11), and the case found
in the mismatch samples of the drawn section's sign-off (R12). R13 to R15
were found by reading the landing that drew section 1 and running it from a
clean clone, as a new user would, and R16 in the same way in the landing
that built the model and the datasheet. T1 to T7 were found in the plan of
the RC tuning loop before its design, by hand and numpy calculation with no
circuit simulated. Each row names the failing case,
its severity, the fix in the design and the test or sign-off row in this
project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - Bank switches sit at the virtual ground, 0.54 V at ss_cold. A
       minimum-length NMOS stays off there and a transmission gate has a dead
       zone, so Ron reaches tens of kilohms: image rejection near 25 dB and
       the centre 15 % low.
     - Long-channel NMOS switches sized from a Ron sweep at ss_cold to
       Ron·C·ω of at most 0.02, with their capacitance counted in the
       virtual-ground budget.
     - ``make capbank CORNER=ss_cold``; response rows at ss_cold
   * - DR2
     - high
     - The OTAs' excess phase narrows the bandwidth by 27 to 36 % with
       2.4 to 3.3 dB of peaking when no lead resistor is used.
     - A phase-lead rppd in series with each bank, about
       (C + Cp)/(C²·ωu), the same in both modes, and the banks reduced by
       the integrators' ΣG/ωu at typical.
     - bandwidth and centre-frequency rows at every corner
   * - DR3
     - high
     - A trim grid of 0.79 + 0.07·k leaves the ss need between two codes,
       up to 5 % off at ss_hot.
     - Grid placed from the codes found by the search at ss, tt and ff,
       with the typical need on code 3.
     - centre-frequency rows at ss_cold and ss_hot; the response bench
       prints the untrimmed error and the code
   * - DR4
     - high
     - With every output at 0 V, sections 2 and 3 see their inputs at 0 V,
       their NMOS pairs are off and the filter rests in a dead state.
     - A start-up path in each OTA, and a startup bench that starts from
       rest and from outputs forced to 0 V and to vdd.
     - startup rows output_cm_1m and output_cm_2m at every corner; the
       operating-point check of every command bench
   * - DR5
     - high
     - OTA2 drives 16.7 kΩ per side at ±100 mV in the IM3 test while its
       class-A output stage has only about 7 µA per side.
     - At least 15 µA per side in every OTA's output stage in the 1 MHz
       mode.
     - im3 row at every corner; supply rows
   * - DR6
     - medium
     - OTA3 drives the 2 pF sampling load inside its loop, which needs more
       gm2 than weak inversion gives.
     - A 1 kΩ rppd isolation resistor at each output, outside every loop.
     - stability rows; response rows
   * - DR7
     - medium
     - Doubling the current at fixed sizes raises gm only 1.6 to 1.8 times,
       so the bandwidth ratio falls to 1.83 to 1.90.
     - Constant current density: the OTA's bias diode, pair and output
       stage are two matched halves, one of which the 1 MHz mode turns off.
     - mode_scale_fc, mode_scale_bw and bandwidth_2m at every corner
   * - DR8
     - medium
     - Noise referred by the quadrature gain reads 3 dB low against the
       per-branch definition.
     - Per-branch referral, I-output noise over |HII|² + |HIQ|², with the
       input resistor at R/8.
     - noise row; ``tests/test_measure.py`` catches a √2 error
   * - DR9
     - medium
     - A measurement that reuses the trim search's rewritten header runs
       every corner at 27 °C and 1.2 V unseen.
     - The search writes its own header copy, the measurement decks include
       the corner's header unchanged and print their temperature and supply,
       and the scripts fail on any difference.
     - ``tests/test_ngspice.py`` runs at the wrong temperature and supply
   * - DR10
     - medium
     - A model 8 dB below the transistors prints −8 dB and passes a lone
       maximum.
     - The model bench prints the absolute difference.
     - model_agreement, not built yet (listed in signoff/pending)
   * - DR11
     - low
     - The coupling "from Q into I, inverted" wired literally as a crossed
       pair into an inverting integrator puts the passband at −IF.
     - Polarity written as state equations and as wiring against the
       integrator's sign: Q into I straight, I into Q crossed.
     - passband_swap and function rows
   * - R1
     - medium
     - A die whose RC lies between two codes is up to half a step off at
       27 °C, and resistor and OTA drift add to that at the temperature
       ends. The five sign-off corners hold no such die.
     - The midcode bench builds such a die from the typical corner with
       the kit's worst-case resistors, trims it at 27 °C and 1.2 V and
       holds the code at both temperature ends and both supply ends.
       Equal-ratio spacing does not fit a binary bank, whose best fit to
       6 % ratios is the present linear grid within 0.3 %
       (``doc/failures/trim-grid-equal-ratio.md``).
     - midcode_centre_1m and midcode_centre_2m at tt
   * - R2
     - high
     - A start-up check that reads only the filter outputs passes while
       section 2 is latched at 0 V, because section 3 still centres the
       outputs.
     - The startup bench scores the worst common mode of all six
       integrators and the outputs, and fails any start that leaves an
       integrator with more than 30 mV of differential output. Every
       command bench checks all six integrators after its operating point.
     - startup rows; operating-point check in ``licpoly/sweep.py``
   * - R3
     - high
     - Trimming each mode with its own code passes both modes although the
       chip has one static trim word.
     - The search picks the one code that minimises the larger error of
       the two modes, and every row of both modes uses it.
     - ``tests/test_trim.py``; response rows
   * - R4
     - medium
     - Image rejection read at the I output alone misses a Q output below
       30 dB, for example with the Q input resistors 5 % high.
     - Image rejection and its swap are computed at both outputs and the
       lower is reported, in the transient function bench too.
     - ``tests/test_measure.py``; irr, swap and function rows
   * - R5
     - high
     - The stability replicas used one cap_cmim near the code-3 value, ideal
       bias and an L-C break. With the real banks at code 7, section 3's
       differential margin fell to 41.8° at ff_cold, and the L-C break hid
       the CMFB loops' worst case, 37.8° for section 2's stage-1 loop in
       the 2 MHz mode.
     - Replicas from each section's banks at codes 0 and 7 in both modes,
       the real bias chain, wire loads (section 1's extracted), and loops
       cut by double injection. Section-specific nulling resistor and CM
       sense shunt, Miller plates on the sink gates
       (``doc/failures/stability-real-bank.md``). Section 1's replica
       takes OTA I with its wiring from the extracted pole1, whose first
       layout coupled the two CM loops; the channels now keep them apart,
       the stage-1 CMFB stack runs at twice the current and section 1
       takes larger stage-1 sense plates
       (``doc/failures/drawn-section-cm-loop.md``). In the clean-clone
       run the drawn section 1 keeps at least 50.9° differential and
       58.4° common mode, and section 3's differential loop 47.6° at
       ff_cold, below the 50° aim for a section still to be drawn. A
       15 µm Miller plate in section 3 gave 51.9° and 50.3° at ff_cold
       at code 7 (replica alone, ad hoc); its other rows were not run.
     - stability rows at every corner
   * - R6
     - medium
     - Cascodes shared by both pair halves doubled their current in the
       2 MHz mode and left the pair 32 mV above saturation at ff_hot.
     - One cascode per pair half (``doc/failures/ota-shared-cascodes.md``).
     - pair_margin_1m_mv and pair_margin_2m_mv printed by ``make ota`` at
       every corner
   * - R7
     - medium
     - Bank switches sized one by one put up to 266 fF on a virtual
       ground, and the capbank block bench described a bank that no
       section uses.
     - Switches sized to one Ron·C·ω budget of 0.02 for the whole bank;
       the block bench instantiates each section's own bank
       (``doc/failures/capbank-parasitic.md``).
     - ``make capbank`` at every corner (ron_c_w and cp_vg figures)
   * - R8
     - medium
     - A die whose RC need lies between two codes gets half a step of
       error at 27 °C before any drift.
     - As R1: the midcode bench with a typical die on worst-case
       resistors, whose need is code 1.5; equal ratios do not fit a
       binary bank.
     - midcode_centre_1m and midcode_centre_2m at tt
   * - R9
     - medium
     - Crossed corners (slow and fast transistors at the other supply end,
       and against the opposite passive corner) were not run.
     - ``make crossed`` runs the block benches and the stability bench at
       eight crossings (``benches/crossed.toml``). Every block works there,
       and every loop keeps at least 47.9°, once section 2 took a shorter
       nulling resistor for its 2 MHz differential loop, which had kept
       44.5° at ff_cold_slow_passives (``doc/crossed-corners.md``).
     - ``make crossed``, outside CI
   * - R10
     - medium
     - A 0.4u/0.3u PMOS copy spread every tail from 5.9 to 11.1 µA over
       the corners, moving every unity-gain frequency.
     - A copy one diode finger wide into a reference of five tail units;
       tails 6.8 to 9.2 µA (``doc/failures/ota-tail-spread.md``). Supply
       current printed at every corner.
     - tail_1m_ua, tail_2m_ua, idd_1m_ua and idd_2m_ua printed by
       ``make ota`` at every corner
   * - R11
     - high
     - One response run took 8 to 11 minutes, and a CI run on a busy
       machine passed the im3 bench's 20-minute time-out.
     - Trim search that walks from the nominal code, operating points
       checked on the AC sweeps, reuse of the search's sweeps at tt, and a
       shorter IM3 record; no figure at tt moved by more than 0.007 dB.
       With section 1 extracted that left CI at 40 minutes, so the walk
       now stops at a code that no neighbour can beat, and the start-up
       and supply transients step at 50 ns. CI takes 27 minutes. The IM3
       bench took 6.6 and 7.0 minutes of its 20 in two clean-clone runs,
       about a third, and every other bench stays within a third.
     - CI wall time in each closing note
   * - R12
     - medium
     - Under mismatch the integrators' output common modes spread with a
       sigma of 6 to 12 mV at tt, and one of 20 fixed-seed samples leaves
       integrator 2I 33 mV from vdd/2, which the benches' 30 mV check
       rejects; at ss_cold and ss_hot 16 and 9 of the 20 samples do.
     - The stage-2 CMFB amplifier's diode load, which gave its loop 16 dB
       of DC gain, became a current mirror (about 50 dB), with a 0.16 µA
       tail and 10 µm Miller plates on the sink gates for the loop's
       margin (``doc/failures/mismatch-integrator-cm.md``); section 2
       takes a shorter nulling resistor for its 2 MHz differential margin
       (``doc/failures/section2-2m-margin.md``).
     - image_rejection_mismatch and output_cm rows
   * - R13
     - high
     - A fresh clone's ``make typical``, the README's main command, stopped
       at the response bench with "layout of pole1: there is no file
       build/gds/pole1.gds", because the target did not draw section 1
       first.
     - ``typical``, ``section``, ``crossed``, ``layout-check`` and
       ``layout-plot`` depend on the file ``build/gds/pole1.gds``, which is
       drawn when it is missing or older than ``layout/pole1.py`` or the
       schematics that it reads. ``make typical`` runs its benches side by
       side in one ``signoff sim -j``.
     - ``tests/test_make.py`` dry-runs ``typical``, ``section``,
       ``crossed`` and ``layout-check`` in a copy of the sources without
       ``build/`` and checks that the draw comes before the first
       simulation
   * - R14
     - low
     - The README (27 kB) carried the trim walk's proof, the operating-point
       costs, the stability method and the layout's track rules, so the
       ports and the main commands were hard to find.
     - The README became a short user guide with the ports, the results,
       the tools and the commands. The rest moved, unchanged in substance, into
       ``doc/design.md``, ``doc/trim.md``, ``doc/benches.md``,
       ``doc/layout.md`` and ``doc/repository.md``.
     - reading
   * - R15
     - medium, for later layout
     - Devices fill about 10 % of section 1's area, because each row of
       single-finger devices has its own Metal3 channel. Drawn the same way,
       the whole filter would be near 0.6 mm² against the plan's 0.25 mm².
     - One script, ``layout/pole.py``, draws all three sections with the
       channels over the MOS rows, the OTA's switch rows and input pair in
       shared rows, the sinks in eight fingers each and every bank as one
       field of plates. The three cover 0.347 mm² with 16 to 23 % device
       area, so the 0.25 mm² stays open in ``signoff/pending``.
     - the rows pole1_area, pole2_area and pole3_area (``doc/layout.md``)
   * - R16
     - medium
     - The datasheet generator, at 1314 lines the largest file, loaded
       signoff's configuration and limits, worked out each row's worst value
       and whether it was met, failed when signoff's table disagreed, and
       parsed the GDS itself for the cell's size. That made it a second judge
       of what signoff checks.
     - The generator formats signoff's own output. It pairs each line of
       ``spec/table.md`` with the row's values in ``spec/values.csv`` and
       gives signoff's worst value, place and status as they stand. The
       cell's area is the LVS figure pole1.area_um2, and its width and
       height come from the rows pole1_width and pole1_height of
       ``signoff/pole1.toml``, stretch rows without a limit that gate
       nothing. It reads the configuration only for the corners' names and
       conditions. A missing or garbled run folder, table, values file,
       log or figure still makes it fail with a message that names the
       file.
     - ``tests/test_datasheet.py`` on small run folders in signoff's
       format; reading
   * - T1
     - high
     - The SAR keeps a bit while the replica's RC lies below target, so on
       its own it floors: the typical die, which needs code 2.94, ends on
       code 2 (+6 %) and a die needing 1.44 on code 0 (+11 %).
     - The replica bank carries half a trim step less capacitance than a
       filter bank at the same code (``cbase`` less half of ``cstep`` in
       ``spice/tune.sp``), which turns the floor into rounding. The
       divider's threshold ratio is set from the filter's need at tt, not
       from the replica at code 3.
     - locked row tune_logic (every need from 0.78 to 1.24 against the
       nearest code); rows tune_centre_1m and tune_centre_2m at every
       corner
   * - T2
     - high
     - The measurement's offsets were 1σ figures: at 3σ the comparator's
       2 mV and the amplifier's 1 mV are 2.2 % and 1.1 % of the 0.27 V
       threshold, and a die near a code boundary ends a code off.
     - A measurement budget of 0.5 % at 3σ. The comparator stores the
       offset of its three preamplifier stages during each discharge, and the
       V-to-I converter uses a large input pair and source-degenerated
       mirror legs.
     - row tune_boundary_shift at tt; its mismatch samples are listed in
       ``signoff/pending``
   * - T3
     - high
     - A code held from 85 °C drifts 1.75 % in the 2 MHz mode down to
       -40 °C, and a mid-code die then reaches +5.45 % with a perfect
       measurement.
     - The loop runs at every receiver enable, in about 8 µs, so its code
       is chosen at the temperature it works at.
     - rows tune_centre_1m and tune_centre_2m at both temperature ends; the
       mid-code die is listed in ``signoff/pending``
   * - T4
     - high
     - After done the logic still clocks at 32 MHz, about 8 to 11 µA
       against the 100 nA idle budget, and logic in d_cosim draws no current,
       so no bench would see it.
     - The kit's clock gate sg13g2_slgcp_1 stops the core clock at done, and
       the idle figure adds the synthesised logic's leakage from the slow,
       hot Liberty.
     - tune_logic (no core clock edge after done); row tune_idle_current
   * - T5
     - medium
     - The corner dies sit 1.8 to 2.7 % from a code boundary, so every
       corner row passes with a measurement error of 1.8 %.
     - A boundary bench sweeps the clock in 0.1 % steps across each code
       transition and reports the largest shift from its ideal.
     - row tune_boundary_shift at tt; its mismatch samples and the mid-code
       die are listed in ``signoff/pending``
   * - T6
     - high
     - A clock gate that closes only at done is open while rst_n holds the
       logic in reset, and a free clock then costs about 8 µA.
     - The core's gate opens only from the synchronised release of rst_n
       until done, the synchroniser's own gate closes after the release, the
       analog part is powered down in reset and after done, and clk is held
       static by the system while rst_n is low.
     - tune_logic (no core clock edge in reset or after done, enable low in
       both); row tune_idle_current
   * - T7
     - medium
     - rst_n released the flip-flops directly, so about 0.3 % of releases
       leave reset on different edges, and a run whose MSB trial starts
       before code[2] leaves reset ends on code 4.
     - rst_n asserts asynchronously and is released through two flip-flops
       on clk.
     - tune_logic reset test (releases at 64 phases of the clock, resets in
       26 places of a run, no unknown output); the flow's recovery and
       removal checks are listed in ``signoff/pending``
