Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked concrete cases
through it and reported only faults they could show. The table keeps each failing case, its severity, the fix
now in the plan, and the test or run that covers it. A run marked *not built yet* is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Lock judged on the last 20 cycles of the loop deck, while the 0.2% reference step still settles (about
       32 ps left at tt and 56 to 63 ps at ss_hot), so a sound loop fails a 50 ps mean.
     - high
     - ``locked`` is judged on the 20 cycles before the step (1.8 to 2.0 us): within 10 ps of their mean, mean
       within 100 ps, no slip over the run. The part after the step serves the model comparison only.
     - Loop bench (``samdip-measure lock``), and the measurement test of a record that locks in its window and
       still settles after a step.
   * - DR2
     - The rising-edge PFD pairs edges across a cycle while the falling-edge PFD does not, so the OR of the two has
       a stable zero at 180 degrees with the right count.
     - high
     - The falling-edge PFD is reset whenever UP of one detector and DN of the other are high together outside
       their reset overlap. ``pump_en`` is released on a reference falling edge. ACQ has a timeout.
     - Detector bench case released with the feedback 5 ns behind (``pull_180_sign``). Model tests (``make
       test-model``): 8 phases at 0 and +-1%, and dual mode raised at 24 moments of single-edge acquisition, none
       ending at 180 degrees. Logic bench cases ``start_phases`` (8 phases at 0 and +-1%) and ``dual_reentry``
       (both states of the rising-edge PFD), closed around the model and the Verilated logic.
   * - DR3
     - Kit flip-flops give a 0.7 ns reset pulse at ss_hot, so pump mismatch alone costs 35 ps of static phase,
       and a ``far`` window on UP or DN widths is high in every locked cycle.
     - high
     - Hand-sized fast flip-flops with a 150 to 300 ps reset pulse at every corner, pump mismatch at most 3%
       systematic and 1% random, ``far`` taken from UP XOR DN.
     - Detector cases in the pump bench (``reset_ps``, ``far_lock``, ``far_plus1ns``, ``far_minus1ns``) at every
       corner, and the ``static_phase`` and ``static_phase_mismatch`` rows.
   * - DR4
     - The feedback buffer hangs on I alone, which slips I by 3.5 to 10 ps, and a 1% duty difference between the I
       and Q buffers is 6.25 ps on the falling edges.
     - high
     - A fourth buffer on Q with a matched dummy load, matched routes, and the row measured at ``clk_i`` and
       ``clk_q`` on rising and falling edges with the buffers in the mismatch run.
     - ``divq`` bench and the ``quad_spacing`` row, both on the extracted divider, whose wiring is drawn to be
       unchanged by the renaming that mirrors the slave into the master, and ``quad_spacing_corners`` at every
       corner in the drawn divider's own configuration.
   * - DR5
     - The count difference of the calibration scales with the loop gain K, not with Ip times Kvco, and a 3-bit
       linear trim cannot span the 1.58 ratio needed.
     - medium
     - K is the calibrated quantity, held within 6%, by a 4-bit geometric trim of about 6.5% steps.
     - Pump bench prints Ip at every trim. Logic bench cases ``kcal_sweep_*`` (Kvco 100 to 220 MHz/V, VDD 1.71 to
       1.89 V, on each corner's parameters, worst K error 4.1%), ``cal_fail_gain`` and ``cal_fail_band``.
   * - DR6
     - The reference's equation (9) is the single-detector bound, so comparing the dual-edge Ktau of 5.658 with it
       counts the doubling twice.
     - medium
     - The closed-form sampled-loop bound 2/[x(1 + x/2)] = 21.18 is used, and the exact-edge engine reports its
       own bound with the reason.
     - Model tests (``samdip-model reference`` and ``make test-model``): (Ktau)dual 5.658, sampled-loop bounds
       21.18 dual and 10.153 single found within 2%, exact engine stopped by VCO overload at Ip = 0.604 mA.
   * - DR7
     - Leaving dual mode after 64 quiet cycles with 0.2 to 0.4 ns still to settle costs 0.6 us, which breaks the
       5 us limit at the slow extreme. Measured from zero, 10 ps is never reached with a static error.
     - medium
     - Lock time is taken to within 10 ps of the settled value. ACQ first stayed in dual mode for 448 quiet
       cycles; since DR21 the dual detector serves the pull-in only and the 448 quiet cycles are counted on the
       rising edge, so the lock time is the single-edge loop's (4.77 us at ss_hot in the model bench).
     - ``lock_time`` row (model bench through the Verilated logic with LOCKCFG 448, both signs of 1%, 8 phases)
       and the logic bench's cold-start cases.
   * - DR8
     - At ss_hot the tank common mode is at most 0.85 V, which leaves a DC-coupled divider clock pair and the
       oscillator's tail without headroom.
     - medium
     - The divider's clock pair is AC-coupled with its own bias, and the oscillator's tail keeps 0.2 V.
     - ``divq`` bench driven at the tank's common mode and swing at each corner, and ``tail_vds_v`` printed by the
       ``vco`` bench.
   * - DR9
     - Characterisation plus 560k time points of the loop deck overrun the 30 minute run limit.
     - medium
     - A lean PFD, ``minutes = 60`` on the loop bench, and the deck's CPU time recorded. Past 25 minutes the
       two-run substitute applies. The whole deck took 29.5 to 33 minutes a corner on the first host and timed
       out in CI on a slower one, so sign-off runs the substitute: a settling run with the oscillator and
       dividers fitted at the corner, and ten reference cycles of the whole deck started in lock.
     - CPU times of the whole deck and of both runs, recorded in the loop CPU note. The whole deck stays
       available as ``make loop``.
   * - DR10
     - Feedback duty error moves the dual-mode lock point by half the error. The 1% duty allowance of the TSPC
       divider is 100 ps, so the switch to tracking releases 50 ps after the loop has settled, and at the slow
       extreme the phase comes within 10 ps only after about 5.2 us.
     - medium
     - The falling edge of ``fbclk`` must lie within 15 ps of the midpoint of its rising edges at every corner.
       The lock-time row is to be run through the mode switch with the measured duty.
     - ``div16`` bench and the ``fb_fall_offset`` row. The ``lock_time`` row runs through the mode switch with the
       measured ``fb_fall_offset_s`` in the model's falling edges.
   * - DR11
     - The oscillator's tail mirrors its reference 200:1 with no filter, so the bias generator's noise moves the
       tank frequency (about 31 kHz per uA of tail current), about 5.3 ps rms against a 0.1 ps budget.
     - high
     - An RC of 1.03 MOhm and 20 pF on the tail mirror gate (corner near 7 kHz), bypassed by ``fast`` during BIAS.
     - ``vco`` bench: ``pushing_khz_per_ua`` and the tail-current noise with and without the filter at every
       corner. The jitter estimate (``jitter`` row) carries tail and bias noise as a source.
   * - DR12
     - Off band cells sit at VDD while the switch gate is at 0 V, so the tank swing puts 2.37 V across the switch
       oxide at tt.
     - high
     - Off cells biased from a tap near 0.6 VDD, on cells near 0.05 VDD, switch gates divided to 0.92 of their bit.
     - ``vco`` bench prints ``oxide_max_v`` over every band and the control window; own row
       ``band_switch_oxide`` holds VDD less it at or above 0 at every corner.
   * - DR13
     - The loop gain is g Ip R1 Kvco / N with g of 1.19 to 1.27, and the varactors add 0.7 to 0.9 pF on vctrl,
       which neither KCAL nor the fitted oscillator saw. Tracking bandwidth reached 3.04 MHz at tt.
     - high
     - The pump bench prints ``pump_gain_g`` at each corner. The pump current at trim 8 falls to 83 uA, so the
       trim target holds for the nominal g. The model uses each corner's g and varactor capacitance, and the
       settling run's fitted oscillator carries ``cvar_pf`` from its own tuning runs.
     - ``tracking_bw`` and ``peaking`` from the model bench at every corner, and ``model_agreement`` (loop bench,
       model step against the settling run with the bench's own varactor capacitance and the measured g with the
       width over which it holds: 1.64, 4.32 and 1.67% at tt, ss_hot and ff_cold, ``signoff sim`` of the loop
       bench). With KCAL's counts at the low and mid presets the model bench gives 2.27, 2.69 and 2.34 MHz and
       0.94, 0.70 and 1.15 dB (``signoff sim`` of the model bench at each corner).
   * - DR14
     - The spur row used a fixed 150 MHz/V.
     - medium
     - The pump bench finds the calibration's band and measures Kvco around its own search vctrl, with the
       oscillator's varactors loading vctrl in the ripple run.
     - ``spur`` with ``kvco_used`` printed beside it at every corner.
   * - DR15
     - The divide-by-16 bench loaded ``fbclk`` with an inverter and 10 fF, lighter than the detector and wire of
       the top. With the real load the falling edge reached -11.0 ps at ff_cold.
     - medium
     - The ``div16`` bench loads ``fbclk`` with ``samdip_pfd`` in tracking and 20 fF, the last stage's inverter
       PMOS is wider, the ``vco`` bench loads the tank with ``samdip_divq``, and the ``divq`` bench loads the
       feedback and dummy buffers as the top does.
     - ``fb_fall_offset`` at every corner, and the ``divq`` and ``vco`` benches with their real next stages.
   * - DR16
     - Calibrated at one end of the temperature or supply range and run at the other, the band held misses
       3.2 GHz inside the control window at every process (band 6 at ss, 1.71 V kept at -40 C reaches only
       3.141 GHz at 105 C).
     - high
     - The drift was split by runs (the note on drift after calibration): most of it was the reference
       current's rise with temperature, so ``samdip_bias`` now takes an n-diffusion resistor and holds 17.0 to
       23.2 uA over every crossing (the note on the bias design). A slow second path takes the rest:
       ``samdip_slow`` integrates vctrl against the mid preset over about 3.5 ms and drives a ten-cell slow varactor
       on ``vslow``, so vctrl returns to mid and ``vslow`` takes the drift. Comparators on vctrl at about 0.60 and
       1.10 V set the WINDOW register's flag in TRACK (STATUS has no free bit), and the loop model has the slow path,
       its noise among the jitter sources, and a blend between two parameter files.
     - Own row ``drift_hold`` (vco bench, hold margin of ``vslow`` between -40 C at 1.71 V and 105 C at
       1.89 V, at least 50 mV, schematic). Own rows ``drift_bw_low``, ``drift_bw_high`` and ``drift_peaking``
       (model bench, bandwidth and peaking with the band and trim held from the other end, on the end files of
       ``make drift-params``). Logic-bench cases ``window_flag`` and ``drift_ramp`` (each process's measured end
       files ramped from either end over five slow-path time constants, no ``lol`` and no window flag while
       ``vslow`` has range; a made-up pair beyond reach raises the flag before ``lol``). ``make crossings`` with
       the extracted divider, and the model bench at both ends of each process (the crossings record).
   * - DR17
     - A reference of 41/59 duty at tt (43/57 at ff_cold) holds the dual-mode lock point off zero by half the
       falling edge's offset, so ``far`` stays high, ACQ times out and BAND, KCAL and ACQ run again without end.
     - medium
     - First, 256 cycles in a row with ``far`` high at a held feedback count dropped the falling-edge detector.
       Since DR21 and DR22 the pull-in ends on 8 quiet cycles or a 128-cycle window with a held count, whatever
       ``far`` does, and the phase settles on the rising edge. The model's own sequencer makes the same switch.
     - Logic bench cases at 40/60, 44/56, 56/44 and 60/40 on each corner's parameters, all reaching TRACK, and
       ``duty_table`` (lock time against duty at each corner); ``samdip-model lock --duty``; model tests of the
       dual-mode lock point at 40 and 60% and of the automatic lock there; detector case ``far_duty44`` with
       ``duty44_offset_ps`` in the pump bench (about -299 ps and ``far`` low at tt and ff_cold, schematic).
   * - DR18
     - The reference stops in TRACK. Every flop of the logic and the detector's enable flop run on it, so a
       feedback edge sets DN, nothing resets it, and ``locked`` stays 1 while vctrl runs to the bottom.
     - medium
     - A watchdog on ``fbclk`` samples a reference toggle (on both feedback edges since DR23) and trips after
       three feedback cycles without a change. It clears ``locked`` and ``pump_en`` at once, sets ``ref_stop`` in CLOCKS, and releases
       only after the reference domain has seen it. The detector now resets both PFDs as soon as ``pump_en``
       falls, with no reference edge; the release is still retimed. A feedback clock missing for 4 reference
       cycles sets ``fb_stop`` and parks the loop in FAIL.
     - Logic bench cases ``ref_stop`` (reference held 2 us in TRACK, ``locked`` low within 50 ns of the first
       missing edge, flag set, lock again) and ``fb_stop``; the Icarus reset test with each clock stopped; model
       tests of the stopped clocks and the asynchronous reset; detector cases ``hold_updn_low`` and
       ``hold_release_ok`` in the pump bench at every corner.
   * - DR19
     - ``static_phase_mismatch`` is 46.9 of 50 ps and ``quad_spacing`` 3.50 of 5 ps at tt, and the systematic
       static phase and the buffers' gain are worse at ss_hot, where no mismatch run is made.
     - medium
     - *Partly built.* The idle buffer's pairs and loads are longer, which cuts its offset from vctrl at ss_hot
       from +19 and -12 mV to +6 and -6 mV at the window's ends, and the nominal static phase at ss_hot from 31.5
       to 26.1 ps (the note on the idle buffer's offset, attempt 1). In attempt 2, wider arm-clearing nfets in the
       detector cut the worst static phase sample at ss_hot to 46.3 ps but raised ``far`` on a 44/56 reference at
       ff_cold, and wider buffers cut the worst quadrature sample at ss_hot to 4.53 ps for 2.9 mA more; both were
       taken back (the notes "Static phase mismatch at ss_hot" and "Quadrature mismatch at ss_hot").
     - ``make mismatch-corners`` (20 samples of ``pump`` and ``divq`` at ss_hot and ff_cold, recorded in the
       mismatch table with failures): on the present circuit, worst 53.2 ps (ss_hot) and 29.4 ps (ff_cold) for
       the static phase, 5.35 ps (ss_hot) and 3.90 ps (ff_cold) for the quadrature, so the aim of
       40 and 4 ps is *not met* (``mismatch_margin_corners``).
   * - DR20
     - CI took 76 minutes and 454 CPU-minutes on 8 cores, so a 2-core host needs at least 227 minutes against 120.
     - high
     - *Partly built.* Pump and divider mismatch samples run only what their rows read, the characterisations
       leave out what no parameter reads (the model bench's without the oscillator bench, the loop bench's pump
       bench without oscillator decks), the loop bench brackets its band, and the ten-cycle run is one paused run
       with a 70 ns pre-run. A clean clone at c1f7fb1 passed in 52.6 min and 317 CPU-minutes on 8 cores, against 63.6 and 403 at
       13609d7, and one at fd9651a in 41.5 min and 256 CPU-minutes. KLU, a split band sweep and shorter tuning runs
       were tried and taken back.
     - CPU by bench, corner and fault (the CPU of CI note). The clean-clone run pinned to two cores was stopped
       after 66 minutes with the oscillator, pump and divider benches done, and two cores need about 164 minutes,
       so it is *not met yet* (``ci_two_cores`` on the pending list).
   * - DR21
     - At a reference duty of 49.8% the automatic lock took 5.24 us at tt, and 8.71 us at 58.8%, because ACQ
       counted its 448 quiet cycles in dual mode, whose lock point sits half the falling edge's offset from the
       rising edge's zero, and the phase still moved after ``locked`` rose.
     - high
     - The dual detector serves the pull-in only: it ends after 8 cycles with ``far`` low or a 128-cycle window
       whose feedback count is held, and the LOCKCFG quiet cycles are counted on the rising edge. The switch
       point was chosen by sweeping the lock time over duty at every model corner (the register document,
       section Reference duty).
     - Own row ``lock_time_duty`` (model bench, ``samdip-model lock-duty``, worst of the ``lock_time`` cases over
       40 to 60% in 0.5% steps, with the duty where it is worst); the table of lock time over reference duty
       (``make duty-table``); logic-bench case ``locked_phase`` at 50% and 45% on every parameter file (phase
       moves under 10 ps after ``locked`` rises); model tests of the sequencer's exits and of the phase after
       tracking starts at 40, 45, 50 and 60%.
   * - DR22
     - A duty whose dual-mode offset lies on ``far``'s threshold leaves ``far`` flickering, so neither an unbroken
       256-cycle run nor 448 quiet cycles complete, and ACQ times out and recalibrates without end.
     - medium
     - The held-count window ends the pull-in whatever ``far`` does, and in dual-only mode the fallback judges a
       held window by how many of its cycles had ``far`` high (96 of 128). A dual-mode timeout at a held
       frequency continues on the rising edge with a fresh count before any recalibration.
     - Logic-bench case ``far_flicker``: ``far`` random in dual mode with probability 0.1, 0.5 and 0.9 at 41.2%
       duty on tt, and dual-only mode at 0.1, each reaching TRACK with no timeout; model tests of the held
       window one and two half cycles off its target.
   * - DR23
     - With ``fbclk`` within about 5e-5 of the reference, the falling edge dwells on the toggle's edge, early-late
       and late-early samples read as no change, and the watchdog tripped with the reference running.
     - low
     - The toggle is sampled on both ``fbclk`` edges and a cycle is quiet only when neither sampler saw a change.
       The stop latency is unchanged.
     - ``make logic-watch`` in ``make test``: an Icarus bench of the watchdog alone, 7 running cases of 1e5
       cycles with either edge held on the toggle's edge and +-1 ps of random edge jitter (no trip; 4986 trips
       with the old watchdog), and 2 us stops tripping 41 to 48 ns after the first missing edge; logic-bench
       case ``ref_stop``.
   * - DR24
     - LOCKCFG written from 448 to 50 cycles after 300 quiet cycles in ACQ forced a timeout, since ACQ ended on
       equality.
     - low
     - ACQ ends when the quiet count reaches LOCKCFG x 4.
     - Logic-bench case ``lockcfg_lower`` (TRACK two cycles after the write, no timeout). The loop bench's
       band-search records are now checked to reach their stop, and every record-end check refuses a garbled
       last line (``benches/loop/test_record_end.sh`` in ``make test``).
   * - DR25
     - A 10 mV supply tone at 10 MHz moves the oscillator by about 2.2 MHz peak (-220 MHz/V at the operating
       band), about 11 ps peak on the clocks, and no figure states what supply noise the jitter row assumes.
     - high
     - The ``vco`` bench prints ``supply_pushing_mhz_per_v`` at the operating band and its 3.2 GHz control
       voltage, with the oscillator, divider and bias supplies stepped together. It is -440, -409 and -427 MHz/V
       at tt, ss_hot and ff_cold, twice the review's figure, because the slow varactor group added since then
       sees the tank's common mode follow the supply as well. The model takes the supply as a source through
       that pushing and 1 - H. A 0.1 ps share needs white supply noise below 3.9 nV/rtHz, so the oscillator
       needs a regulated or filtered supply of its own, which is not built.
     - ``supply_pushing_mhz_per_v`` in the ``vco`` bench at every corner, the model's supply tests (``make
       test-model``), and the supply noise table (``make supply-noise``). ``supply_noise`` and
       ``supply_regulation`` stay on the pending list.
   * - DR26
     - With the passives crossed against the transistors (ss with res and cap low, ff with high) the bias
       current spans 11.8 to 35.0 uA, and the oscillator misses its tail headroom and start-up gain there.
     - high
     - *Not built yet.*
     - *Not built yet* (``crossings_passives_crossed`` on the pending list).
   * - DR27
     - At the first lock vctrl can sit below the low window threshold while vslow still has its whole range,
       so the window flag rises within 2 us of TRACK and asks for a recalibration that picks the same band.
     - medium
     - The flag is armed only once vctrl has been inside the window for 16 cycles in TRACK since the preset last
       held vslow at mid, or 2^22 cycles (41.9 ms) after that preset, which only a slow path on its rail can
       need. Every calibration starts unarmed, and a relock after ``lol`` keeps the arming. WINDOW.armed reads it.
     - Logic-bench cases ``window_band_edge`` (the deepest band-edge shift on every parameter file, through TRACK
       and past the slow path's settling, no flag), the review's case on ``ss_hot.params`` with every band moved
       by -62.5 MHz (no flag over 3.77 ms), ``window_settle_limit``, the adapted ``window_flag`` cases, and the
       ``drift_ramp`` pair beyond reach (flag at 1029.6 us, ``lol`` at 1180.0 us). ``make window-mismatch
       WINDOW_CORNER=ss_hot`` records the comparators' spread (the window comparator note).
   * - DR28
     - Under mismatch at ss_hot the worst static phase sample is 53.2 ps and the worst quadrature sample
       5.35 ps, against 50 and 5 ps.
     - high
     - *Not built yet.* Two attempts are recorded (the pump and divider mismatch notes).
     - *Not built yet* (``mismatch_margin_corners`` on the pending list).
   * - DR29
     - With the phase settling on the rising edge, the dual detector no longer shortens lock, and the lock
       time at ss_hot keeps 4% margin.
     - medium
     - Planned beyond the specification's build order: a fast-lock gear in ACQ or a duty corrector.
     - The ``dual_speedup`` stretch row (``dual_speedup_stretch`` on the pending list) and ``lock_time`` at
       ss_hot.

Changes to the plan
-------------------

The transistor versions of the blocks, the logic and the benches departed from the plan in the places below. They
were reviewed with the logic, the model and the drawn divider. The review found each within its rows, except the
band rule, whose drift over temperature and supply is DR16.

- The last stage of ``samdip_div16`` is a static master-slave flip-flop in place of a TSPC stage. Its two output
  edges pass the same number of gates, which holds the falling edge of ``fbclk`` within 15 ps of centre (DR10).
- Each ``samdip_c2c`` draws about 1.5 mA with its load, against 1.1 mA in the plan. Versions at 1.1 to 1.4 mA had a
  delay sigma of 1.5 ps or more and missed the quadrature row in the mismatch run. Power at tt stays near 23 mW.
- The pump trim follows 1.065 per step around 83 uA at trim 8 (100 uA in the plan, lowered for the detector-pump
  gain of DR13). Its top is 1.55 times trim 8, short of the 1.58 that DR5 asks for at the slow corner. The logic
  bench's calibration sweeps hold K within 3.8% at 100 MHz/V and 1.71 V with trim 15.
- The oscillator's Kvco at ss_hot falls to about 64 MHz/V above 0.85 V, below the 100 MHz/V that DR5 assumed for
  the calibration range, and at ff_cold it rises from about 155 to 176 MHz/V across the ladder. KCAL's secant
  across the whole ladder missed the gain at the lock point, and the tracking bandwidth at ss_hot was 1.32 MHz.
  BAND now keeps the nearest band at or above 3.2 GHz at the mid preset, so the loop locks below the mid level,
  and KCAL counts at the low and the mid preset (not the low and the high). The model bench gives 2.27, 2.69 and
  2.34 MHz at tt, ss_hot and ff_cold.
- ``samdip_ctrl`` counts both edges of ``fbclk`` (targets 512 half cycles for BAND, 16384 for KCAL). KCAL counts
  8192 cycles at each level, twice the plan's window, to keep its resolution over the halved voltage step, and
  settles 256 cycles at each, so it takes 169 us against the plan's 84 us.
- The varactor wells sit behind 1.23 kOhm from vctrl, which keeps the tank's second harmonic off the pump.
- ACQ starts from the ladder level (low or mid) whose frequency, counted in BAND and KCAL, is nearest
  3.2 GHz, and not always from the mid level. From the mid level the loop at ss_hot started 0.54% off and had
  not settled 1.8 us later. The loop bench makes the same choice, and ``samdip_ctrl`` must.
- BAND recounts a band whose 256-cycle count reads exactly 512, or misses by exactly 5 half cycles, over 2048
  cycles, so that a band 0.14 of a step below 3.2 GHz is not kept (the extracted divider's parameters at tt).
  BAND then takes 36.3 us in place of 15.3 us. The kept band is the nearest at or above 3.2 GHz at the mid preset,
  or one less than 0.78 MHz below it.
