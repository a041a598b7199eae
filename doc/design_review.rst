Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification
followed. A third review covers the changes that the first cut made to the plan, and later ones
cover the model and flow and the second pass over the blocks. Each finding is kept here with the
run or test that covers it. The state column says what that run shows in the last CI run. A row
marked open names a limitation on which no row fails; a figure that misses its limit would be on
the pending list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - DR-1
     - Up and down currents parted through four or five matched pairs of 10 um2, about 7 to 10% at
       3 sigma against the 5% limit of row 4.
     - high
     - itrim sinks one trimmed current from the cp's PMOS diode. Up and down part in two pairs
       only (up source against the second PMOS leg, NMOS diode against the down source), sized
       60 um2 NMOS and 30 um2 PMOS.
     - ``cpmatch``, 40 samples at tt
     - schematic: -1.3 to +2.9% at mean +/- 3 sigma; extracted core: -1.2 to +2.8%
   * - DR-2
     - A strong-inversion reference moves as 1/R^2, so at mos_ff with res_wcs the 3-bit trim
       could not reach 20 uA within 8%.
     - high
     - Weak-inversion core (IREF as kT ln(K)/(qR)); trim span of 1.44 with steps of at most
       6.5% at code 0.
     - row ``iref`` (``iref.iref_ua`` at 27 C, every corner), ``trim``
     - met at tt, ss_cold and ff_hot, and at the rppd crossings (6.4% and 4.6%)
   * - DR-3
     - With a strong-inversion reference the pump is 1.5 times nominal at 85 C and the sampled loop
       at ff_hot, N = 20 falls to 35 to 43 deg.
     - medium
     - Weak-inversion reference, filter with C1/C2 near 18, margin taken from the sampled loop.
     - ``pll`` settle and period_pp at ff_hot, N = 20; ``model`` loop_margin
     - ff_hot, N = 20 settles in 1.84 us with 0.49%; margin see R4-1 and R5-2
   * - DR-4
     - A closing source switch pulls channel charge from the shared mirror gate, so a 300 to 600 ps
       pulse delivers only 50 to 70% of I x t.
     - medium
     - Reservoir capacitor of at least 20 times the gate load on each mirror gate line, and each
       source tied to its gate line while it is off (see the design notes).
     - row ``pump_pulse`` (``cppulse.q_err_pct``, every corner)
     - met at tt, ss_cold and ff_hot
   * - DR-5
     - The bias bench timed a supply-ramp start from PD falling, and two starts in one deck let a
       stuck second start keep the first start's value.
     - medium
     - Three copies of the cell in one deck, each with its own supply, trigger and measure
       (PD falling, 1 us and 100 us ramps).
     - ``bias`` at every corner; planted fault ``bias_no_startup``
     - met at tt, ss_cold and ff_hot; the fault fails the row
   * - DR-6
     - CPU time of the loop runs: seven 10 us runs and the other benches came to about 250 CPU
       minutes.
     - medium
     - Loop runs save four vectors; faults aim at the short benches; run times are recorded.
     - timed ``signoff sim pll`` runs in the README
     - see R4-5
   * - DR-7
     - The power-down budget lines did not add up and left out analog leakage.
     - low
     - A budget line for every block; the clock driver sized for 200 fF and no larger.
     - ``pdcurrent`` at ff_hot, with each block's share
     - met, 0.55 uA
   * - DR-8
     - The mismatch and power benches used a lock voltage typed in from one tt run.
     - low
     - ``cpmatch`` and ``power`` find the VCTRL for 250 MHz with a search in the deck and print it.
     - ``cpmatch``, ``power``
     - closed
   * - R2-1
     - Rows 2 and 4 bind on the extracted core, but in a configuration of kind models a deck that
       instantiates schematic cells meets them before any layout exists.
     - high
     - The ``pll`` post script refuses a run at N = 24 and the ``cpmatch`` post script refuses
       every run unless bias, itrim and cp come from Magic extractions. Both rows stay pending
       until the core is drawn.
     - ``tests/test_extracted.py``; ``pll`` at N = 24, ``cpmatch``
     - closed; both rows now run on the extracted core
   * - R2-2
     - The bias bench timed 90% of the run's own final current, so a core stuck at 0.5 uA, or a
       kick that crosses once and collapses, read as a fast start.
     - medium
     - The threshold is 90% of the corner's intended current (design current scaled by T and by a
       resistor measured in the deck), the last upward crossing is timed, and a run whose final
       current is below threshold or more than 13% from the intended current is void.
     - ``bias`` at every corner; planted fault ``bias_no_startup``
     - closed
   * - R3-1
     - The NMOS V-to-I of the vco follows the threshold, about 0.3 V from ss_cold to ff_hot. To keep
       330 MHz at 0.78 V (ss_cold) and 180 MHz at 0.30 V (ff_hot) the gain must be at least about
       830 MHz/V, near twice the 470 MHz/V behind the plan's filter. The plan's filter then gives
       an estimated 16 to 31 deg sampled margin at ff_hot, N = 20 and tt, N = 25.
     - high
     - Filter resized to R = 7.5 kOhm, C1 = 55 pF, C2 = 2 pF (estimate 42 to 46 deg, still short at
       ss_cold and ff_hot). A V-to-I that puts VCTRL across a resistor removes the threshold and
       is the fix for the next step.
     - ``model`` loop_margin; ``pll`` settle and period_pp at every corner
     - see R4-1
   * - R3-2
     - The dual flip-flop pfd built from kit flip-flops gave reset pulses of 642 to 1307 ps, because
       reset reaches Q through four or five stages whose delay spreads 2.3 times over the corners.
     - medium
     - Each side is a pulse-set, level-reset latch (reset reaches Q in one stage) with a reset
       delay whose RC part lengthens at ff_hot. Pulse 375 to 506 ps.
     - rows ``pfd_reset_min`` and ``pfd_reset_max``, every corner
     - met at tt, ss_cold and ff_hot
   * - R3-3
     - The cp's ICP and VBN lines start from their power-down levels and need 0.42 to 0.61 us and
       0.94 to 1.07 us after PD falls, against 0.5 us in the wake-up budget.
     - medium
     - None yet: a wake-up boost leg in itrim for the first few hundred ns. The loop runs carry
       the delay and show whether the 8 us still holds.
     - ``pll`` settle at every corner
     - see R4-3
   * - R3-4
     - The down source switch moves the source of the 60 um2 down devices by 0.55 V. Their
       channel charge kicks VCTRL by 30 mV each time, and at ff_hot, N = 20 (VCTRL 0.39 V) the
       period varies by 4.9% over the last microsecond, against 2%.
     - high
     - None yet. A larger C2 trades the ripple against margin (2.0% at 6 pF, 33 deg estimated).
       The fix is in the pump: keep OUT away from the channel charge of the down devices.
     - ``pll`` period_pp at ff_hot, N = 20
     - see R4-2

Review of the first transistor cut
----------------------------------

The first cut was read as netlists and through the figures and logs of its CI run. A second
reading then worked the revised plan against those figures and the kit's model files. The
findings below carry the same identifiers as the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - R4-1
     - The vco's NMOS V-to-I follows the threshold, so its gain at the lock voltages is 900 to
       980 MHz/V and the estimated sampled margin is 42 to 46 deg.
     - high
     - A V-to-I that holds VCTRL across 24.1 kOhm of rppd and rsil in series through a local loop (an NMOS pair with grounded sources), and a three-stage ring whose starving current sets the edges. The rsil's temperature coefficient offsets the ring's own spread between hot and cold.
     - row ``vco_gain_min`` and ``vco_gain_max`` (``vco`` bench, every corner and crossing);
       ``model`` loop_margin
     - met at tt, ss_cold, ff_hot and the four crossings (424 to 586 MHz/V)
   * - R4-2
     - period_pp is 4.88% at ff_hot, N = 20, because each reset pulse kicks OUT by about 60 fC
       through the channel charge of the large down devices.
     - high
     - A delayed compensation charge from DNB (31 fF through 4 kOhm) cancels the drain share of
       that channel charge. The peak falls to 13 to 21 fC and the net stays under 5 fC.
     - row ``pump_kick`` (``cpkick``, five levels over the window, every corner); ``pll``
       period_pp
     - pump_kick met at every corner (1.8 to 7.9 fC drawn); period_pp 0.03 to 0.33% in all six loop runs
   * - R4-3
     - The reservoirs on the cp mirror gates charge from the 20 uA mirror itself, so the lines
       take 0.4 to 1.1 us after PD falls.
     - medium
     - A one-shot boost in the cp pulls ICP below its level for a few hundred ns, and the lines
       settle from the fast side. A PDB switch keeps it out of power-down.
     - row ``pump_wake`` (``cpwake``, every corner); ``pdcurrent``; ``pll`` settle
     - met on the drawn core, 1.8 to 4.7%
   * - R4-4
     - The trim bench judged the error over the whole control window, and the picked codes sit at
       the ends of the range.
     - medium
     - The trim bench finds the lock voltages at each supply from a sweep of the vco and judges
       the error there; the error at the window edges is printed as ``err_window_pct``. The
       codes at the ends of the range stay, because the measured spread needs them.
     - row ``pump_trimmed`` (``trim``, every corner and the res crossings);
       ``tests/test_trim.py``
     - met: 3.9, 4.7 and 6.5% at tt, ss_cold and ff_hot (schematic pump)
   * - R4-5
     - CI took 57 min on eight cores, about 300 CPU minutes, with loop runs of 27 to 29 min.
     - high
     - The loop run was profiled and its time step settings chosen against the slow settings
       (see the design notes). The loop benches simulate the drawn core from its extraction with
       parallel fingers merged and shorted dummies dropped (59 devices in place of 193). The block
       benches were shortened. The power run finds its lock voltage on a vco of its own.
     - CI wall and CPU time in the README
     - open: CI took 30.4 min on 8 cores and 203 CPU-min (a loaded machine), against 45 min and 180 CPU-min; a loop run takes about 20 CPU-min
   * - R4-6
     - The vco bench's operating point did not converge and ngspice fell back to a transient
       start without saying so.
     - low
     - Every ring node is held in power-down and the vco bench sets the power-down state with .nodeset.
     - the vco and loop logs
     - no transient fallback in the vco bench; gmin stepping still runs and completes at some operating points, and the cpkick bench's operating point still falls back to a transient start (open)
   * - R5-1
     - A gain chosen at one corner does not fit the others: ss_cold needs at least 423 MHz/V to
       reach 330 MHz at 0.78 V, and ff_hot must stay at or below 600 MHz/V.
     - high
     - See R4-1. The band 420 to 600 MHz/V is a row of the ``vco`` bench at every corner.
     - rows ``vco_gain_min``, ``vco_gain_max``, ``vco_low``, ``vco_high``
     - met at tt, ss_cold, ff_hot and the four crossings (424 to 586 MHz/V); thin at ss_cold (423.7) and ff_hot_low (586)
   * - R5-2
     - The loop gain spreads about 2:1 over the corners after trim, and a filter centred for the
       mean with C1/C2 near 27 reads about 41 deg at the high-gain end.
     - high
     - R = 12 kOhm, C1 = 55 pF, C2 = 1.25 pF, from an estimate of the sampled loop with the measured gains and currents (design notes).
     - the margin table in the design notes; ``model`` loop_margin; ``pll`` settle and
       period_pp
     - met: loop_margin 51.1 to 56.9 deg from the model at tt, ss_cold and ff_hot for N = 20 and 30 (estimate 49.2 deg at ff_hot_low)
   * - R5-3
     - Run cost grows with the drawn core and with faults on loop rows.
     - high
     - Planted faults aim at the short benches (the divider bench, bias_startup and the drawn
       bias's LVS). Loop runs are timed in the README.
     - CI wall and CPU time in the README
     - open: see R4-5
   * - R5-4
     - A redesign of the pump or reference can move the code that the trim bench picks, while
       the loop runs a locked code.
     - medium
     - The decks read the locked code; the trim bench prints its pick at each corner.
     - ``trim`` figure ``code`` at every corner
     - the picks stay 4, 7 and 1 at tt, ss_cold and ff_hot
   * - R5-5
     - After reset the divider's count is cleared, not loaded, so the first feedback edge comes
       31 vco clocks after PD falls for every N.
     - low
     - Kept. Loading 32 - N at reset would need an asynchronous load from the N pins. The 31
       clocks (0.1 to 0.16 us at 200 to 300 MHz, more while VCTRL rises from VSS) are part of
       the wake-up, and the settle rows measure them.
     - ``divider`` bench; ``pll`` settle
     - closed
   * - R5-6
     - On a fresh Debian machine the system python3 is externally managed, so ``pip install``
       stopped CI.
     - medium
     - ``make venv`` builds a virtual environment under ``build/`` from ``requirements.txt``,
       and every check runs with it first on PATH. ``.ci/run`` installs python3-venv.
     - ``.ci/run`` on a clean clone with an empty HOME
     - closed

Review of the model and the flow
--------------------------------

The model (``model/``, ``osatune/model.py``, ``osatune/margin.py``) and the flow (``flow/``) were
read as sources, with the logs of their first runs. No simulation was made for this review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - M-1
     - The flow extracts one typical SPEF, and both Liberty corners are timed with it, so the
       slow corner's setup slack is read with less RC than the corner allows.
     - low
     - None yet. The setup slack at 350 MHz is 1.30 ns, and the sweep closes up to 769 MHz.
     - ``flow`` setup_slack_ns; ``doc/flow.md``
     - open
   * - M-2
     - The port budgets (a fifth of the period on every input and output) are our own, and the
       worst setup path at 350 MHz is the ``fb`` output against it.
     - low
     - Kept: ``fb`` drives one kit buffer inside the macro, so the budget is generous.
     - ``flow`` setup_slack_ns
     - met, 1.30 ns
   * - M-3
     - The model's tuning table stopped at the top of the control window, so it missed the
       wake-up kick to about 1.05 V and the cycle slip after it, and settled up to 12% fast.
     - medium
     - The table reaches the supply (three more levels). The model now follows the transistors'
       frequency within 2% from 0.3 us on, the slip included.
     - goal ``model_settle_error_pct``
     - met, 3.6% at tt, N = 24
   * - M-4
     - The wake-up is a measured current profile, not the single delay that the plan names,
       because the boost makes both currents several times too large at first.
     - low
     - The profile is measured at the corner with one source held on; the 2% time is still
       printed as ``t_wake_us``.
     - ``model`` t_wake_us
     - closed
   * - M-5
     - A filter fit that took C1 as a short at 100 MHz stopped the bench when the resistor was
       short, which hid the fault it should have shown.
     - medium
     - C2 is solved for, and the elements must match a third reading at 1 MHz.
     - ``tests/test_model.py``; fault ``lpf_short_resistor``
     - closed
   * - M-6
     - The model bench measures every block again for each row it serves (nine runs of 90 to
       100 CPU-s), which adds about 15 CPU-min to CI, and its fault reruns six of them.
     - medium
     - The pulse and pfd runs step by truncation error in place of a 10 ps cap, and the Icarus
       loop runs at the bench's own N only: 38 to 57 CPU-s a run. The benches still share no
       results.
     - CI time in the README
     - closed

Review of the second pass
-------------------------

The changes after the model and the flow were read as sources and diffs, with the runs that
made their design notes: the 50-device pfd, the pump's charge dummies and narrower source switch,
the routed divider netlist in the transistor benches, and the step control of the pulse benches.
No simulation was made for this review beyond those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - S-1
     - The 50-device pfd releases its reset line more slowly, so a second REF edge that comes
       within 0.70 ns (ff_hot) to 1.30 ns (ss_cold) of the FB edge closing a long UP pulse is
       lost (0.65 to 1.20 ns before). This happens only with a phase error near a whole reference
       period, during acquisition, and costs a cycle there.
     - low
     - Accepted: acquisition already slips cycles after the wake-up kick, and settle holds at
       every corner.
     - ``pll`` settle at every corner, N = 20 and 30
     - met, 1.84 to 4.33 us
   * - S-2
     - The drivers of the pump's charge dummies leak in power-down: SNX is held at VSS through
       M32 while M33 is off, and SPX at VDD through M36 while M35 is off. The review put this at
       about 70 nA at ff_hot; the run of the drivers alone read 8.5 nA, and the rest of the pump's
       share is itrim's mirror bank leaking from ICP, which the pump parks at VDD.
     - low
     - Both drivers are gated by PD (M37 under M32, M38 above M36) in the schematic and the drawn
       cell. They now leak 0.7 and 2.3 nA.
     - ``pdcurrent`` at ff_hot; ``signoff/core.toml`` (DRC, LVS)
     - closed; the pump's share 101 nA (106.6 before)
   * - S-3
     - The 300 ps down pulse still spreads from -9.3% (ss_cold_high) to +8.5% (ff_hot_low)
       over the corners, because the charge that M20 and M26 trade on SND depends on the corner.
       A small shift in either direction at another crossing would miss pump_pulse.
     - medium
     - None yet; the row holds at all seven corners. A reset of SND that depends less on the
       corner is the next step (design notes).
     - ``cppulse`` in ``signoff/osatune.toml``, ``signoff/core.toml`` and ``benches/crossings.toml``
     - met, 9.3% at ss_cold_high, 8.5% at ff_hot_low
   * - S-4
     - The power, power-down and divider-speed benches simulate the routed cells of the divider
       but not its routed wires, so its switching power and speed leave out the SPEF loads.
     - low
     - None: the wires are timed by the flow with their SPEF (setup slack 1.3 ns at 350 MHz), and
       the divider's share of the power at 250 MHz is small.
     - ``flow``; ``power``
     - open
   * - S-5
     - The pulse benches now step by truncation error (trtol 0.1, no fixed cap). A bench that
       integrated a sampled current on a coarse grid would read the pulse charge wrongly, and no
       run in CI compares against a fine cap.
     - low
     - Each bench was compared with a 4 ps cap once (design notes). cppulse and the model
       integrate the charge in the circuit; cpkick read within 0.07 fC of the 4 ps cap.
     - design notes, step caps and search lengths
     - closed
   * - S-6
     - The pfd schematic is typed out by ``xschem/pfd_sch.py``, so an edit made in xschem alone
       would be lost when the script runs again.
     - low
     - The schematic carries a text saying so, and the script is committed beside it.
     - review of the source
     - closed

Review of the landed specification
----------------------------------

The landed tree was read as netlists, benches, model, layout scripts and configurations, with one
short V-to-I run at a crossing that no configuration ran. The state column gives the CI run named
in the README for the rows of ``signoff/osatune.toml``, the run of ``benches/crossings.toml``
named in ``doc/crossings.md`` for the crossings, and the runs named in the design notes for the
rest. The last row is a finding of the work that closed the others.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - R6-1
     - The specification names a five-stage ring; ``vco`` placed three stages to meet the
       project's own gain band.
     - high
     - Five ``vco_stage`` instances with narrower switches and starving devices three times
       their reference, the V-to-I resistor rescaled, and an offset branch of about 1 uA into X
       so that the curve starts 40 mV up the window. The gain band did not move.
     - ``vco`` rows at every corner and crossing; ``model``; ``pll`` at every corner
     - met, 426 to 596 MHz/V over nine corners
   * - R6-2
     - At slow mos with fast passives, -40 C and 1.08 V the N = 20 lock sits near 0.33 V, where
       the NMOS input pair carries nanoamps and the V-to-I crosses near 1 MHz, so its lag takes
       15 to 18 deg from a margin that the model could not see.
     - high
     - A PMOS input pair with a 2.4 uA tail beside the NMOS pair keeps a gm floor at the bottom of
       the window. Row ``vtoi_bw``: the -3 dB bandwidth at both lock voltages of at least 15 MHz.
       The model measures the pole at the lock voltage, reads the tuning table through it, and
       ``loop_margin`` includes its phase. ``ss_res_bcs_cold`` and ``tt_res_bcs_cold`` are
       crossings.
     - ``vtoi_bw`` in ``signoff/osatune.toml`` and ``benches/crossings.toml``; ``model``
       loop_margin; ``make crossloop`` (``pll`` at ss_res_bcs_cold, N = 20)
     - met, 28.5 to 88 MHz; the pole costs 0.3 to 0.9 deg; the loop settles there in 1.84 us
       with 0.18%
   * - R6-3
     - The ``iref`` and ``bias`` benches loaded IREF with one 8/2 um NMOS instead of the next
       stage.
     - medium
     - Each copy of the bias drives itrim itself at the corner's trim code, its output into a
       PMOS diode of the pump's size.
     - ``iref``, ``bias``
     - closed; iref 8.74 uA at ss_cold as before
   * - R6-4
     - The top level and the lpf carried no wire loads.
     - medium
     - Estimated ``cparasitic`` loads on IREF, ICP, VCTRL, CKV, CKD and FB in the top level and on
       the filter's middle node, each from the length the net runs at 0.15 fF/um.
     - ``spice/osatune.spice``, ``xschem/lpf.sch``; ``pll``
     - closed
   * - R6-5
     - The power window started 0.5 us after a PD pulse that fired the pump's wake-up boost, and
       CLKOUT averaged 248.2 MHz there.
     - low
     - The power run starts in lock from the operating point with PD low (VCTRL and C1 at the
       searched voltage, divider flip-flops cleared, REF on the first feedback edge), and every
       reference period of the window must lie within 1% of 250 MHz.
     - ``power``; ``tests/test_power.py``
     - met, 250.18 MHz, worst period 0.47% off
   * - R6-6
     - PD falling while REF was high opened the AND gate on a high level and gave the pfd an edge
       that the reference did not make.
     - medium
     - REF enters through the kit's clock gate ``sg13g2_lgcp_1``, whose latch is open only while
       REF is low. It costs 195 nA of power-down current at ff_hot, because REF still toggles the
       gate's clock input.
     - rows ``ref_extra_edges`` and ``ref_missing_edges`` (``refgate``) at every corner;
       ``pdcurrent``
     - met, 0 and 0
   * - R6-7
     - C1 emptied through R (0.66 us a time constant), so a short PD-high time left the next
       wake-up a charged filter, and no shortest PD-high time was stated.
     - medium
     - An NMOS in the lpf empties C1 in power-down (25 to 45 ns), and an NMOS holds the pump's
       boost timer at VSS there, which a 0.1 us gap had left at -0.25 V. The datasheet states
       0.1 us, from a loop run that wakes twice.
     - ``make pdgap`` (``benches/loops.toml``, outside CI); datasheet
     - met, second wake-up within 0.0003% of the first after 0.1 us
   * - R6-8
     - At wake-up CLKOUT runs above 400 MHz for about 0.2 us, and can carry a runt when PD rises
       mid-cycle.
     - medium
     - The lock-detect output that gates CLKOUT, the specification's later work.
     - the lock-detect benches
     - open, listed in ``signoff/pending``
   * - R6-9
     - The bias start-up threshold is 90% of a current computed from typed values rather than of
       the block's own final current.
     - low
     - None yet. The typed design current is scaled by temperature and by a resistor measured in
       the deck, and a start whose final current is more than 13% from it voids the run.
     - ``bias``
     - open
   * - R6-10
     - The down source leaks 95 to 635 nA into OUT at the bottom of the window.
     - low
     - None yet. No lock voltage lies at the bottom of the window, where the leak is largest.
     - ``pll`` period_pp
     - open
   * - R6-11
     - pump_wake has 0.6 points of margin at ss_cold and no crossing runs it; trim code 7 at
       ss_cold leaves no code to spare.
     - low
     - None yet. The trim bench still picks 7 at ss_cold.
     - ``cpwake``, ``trim``
     - open
   * - R6-12
     - The jitter estimate left out the V-to-I's and the bias lines' noise that all stages share.
     - low
     - The model adds the shared noise of VBP and VBN from a .noise run of the vco at the lock
       voltage, integrated over the period, to the stage's own. The stretch row now misses 5 ps
       at tt and ff_hot.
     - ``model`` jitter (stretch, estimate)
     - 6.5 to 7.1 ps at N = 24, stretch row missed
   * - R6-13
     - The model's C2 omits the 60 to 80 fF that the pump and the vco add on VCTRL.
     - low
     - None yet. The model reads R, C1 and C2 from the lpf cell alone, which now carries its own
       40 fF on the middle node but not the 45 fF wire load that the top level puts on VCTRL.
     - ``model``
     - open
   * - R6-14
     - The bias and cp extractions each hold one floating conductor.
     - low
     - Not examined yet.
     - ``signoff/core.toml``
     - open
   * - R6-15
     - With the five-stage ring, its V-to-I and the clock gate on REF, CI took 191 CPU-min without
       the crossings (run of 9b82613) and would take about 209 with them, against 180.
     - medium
     - The crossings run outside CI, as the specification asks (``make crossings``); the model's
       table steps by 0.1 V; ``cpmatch`` and ``divspeed`` runs were cut to what their measures
       need. A step cap of 45 ps and xtrtol of 10 and 14 in the loop were tried and rejected
       (design notes, run cost with the five-stage ring). A leaner REF gate is the next step.
     - CI wall and CPU time in the README
     - open, 189.1 CPU-min

