Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. A second review of the
plan added case S1. Each finding below gives the failing case, its severity, the fix, and the test or run that covers it. Where a run has
been done once for the record, its result is in the last column with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Record
   * - R1
     - Two equal divider resistors put the cascode gate at VDD/2. At ss_cold M1 then has 0.1 V or less across it and leaves
       saturation, and the mirror ratio drifts by 15 to 25 %.
     - serious
     - R1 10 kOhm (with S_div) and R2 30 kOhm put CASG at 0.75 VDD. The sizing script checks Vds - Vdsat of M1 at ss_cold and the mirror
       ratio at every corner.
     - sparam prints ``vds_vdsat_m1_v`` and ``mirror_ratio``; the gain row at ss_cold.
     - ``signoff run signoff/hulrx.toml``, schematic: Vds - Vdsat of M1 is 0.369 V at tt and 0.192 V at ss_cold (least 0.183 V, ss_hot); mirror ratio 39.3 to 42.5. Project rows headroom and mirror_ratio.
   * - R2
     - nfet switches on the bias node have near-zero overdrive at ss_cold, so the fast charge stalls 50 to 120 mV short and the gain at
       READY is 2.5 to 4 dB low.
     - serious
     - S_cut moves into the source of M3 and switches at VSS. S_fc is an lvt nfet and pfet in parallel that shows at most 2 kOhm from
       0 to 1 V at ss_cold.
     - wakeup at ss_cold prints ``vrfg_release_v`` and ``vrfg_ready_v``; the switch bench prints ``s_fc_max_ohm`` at ss_cold and ff_hot.
     - ``signoff run signoff/hulrx.toml``, schematic, wakeup at ss_cold with CHARGE = 8: V(RFG) 0.9075 V at release and 0.9074 V at READY. S_fc 1253 ohm at ss_cold (project row fast_charge_switch); the gate moves by at most 0.83 mV from release to READY (project row release_step).
   * - R3
     - Taking the settled gain from the last window of a short run passes a slow tail (a real 2 dB error reads 0.86 dB).
     - serious
     - gain_error_db is the largest distance over every window from READY to the end. The settled gain is the mean of the last two
       windows, and the measurement fails if they differ by more than 0.05 dB.
     - pytest case with a 3 us tail, which must fail.
     - ``test_slow_tail_fails`` in tests/test_wakeup.py. The rule of the two last windows alone did not catch a 3 us tail, so the measurement also extrapolates the tail (design notes, Benches).
   * - R4
     - Gain had no single definition. S21 into a 50 ohm port loads the tank and reads 10.6 dB where the gain into the mixer quad is about
       25 dB, and gain over the EMF differs from gain over the available voltage by 6.02 dB.
     - serious
     - Gain is 20 log10(\|V(RFOUT)\| / (Vs/2)), defined once in ``hulrx`` and used by sparam, wakeup and the model. sparam has only the
       mixer quad at RFOUT and takes S11 at the source plane.
     - pytest known answers (0 dB into 50 ohm, 6.02 dB into an open); sparam against wakeup gain at tt within 0.2 dB.
     - ``signoff sim`` at tt, schematic: sparam 21.342 dB against wakeup 21.308 dB, 0.034 dB apart. ``test_gain_of_a_50_ohm_source`` in tests/test_rf.py.
   * - R5
     - The longest run (wakeup) is 2 to 4 min a corner, and the planned CI time was too short.
     - serious
     - Stability moves to the second issue and IIP3 to the third. No planted fault is aimed at wakeup.
     - ``.ci/run`` prints the time of each step.
     - ``.ci/run`` on a clean clone, 8 cores: install 5 s, build under 1 s, tests 6 s, ``signoff run signoff/hulrx.toml`` 102 s, 113 s in all. One wakeup run takes about 1.5 min a corner on one core.
   * - R6
     - Lg sized without Cb resonates near 2.64 GHz.
     - minor
     - The sizing script sizes Lg against Ct in series with Cb and the pad.
     - sparam at every corner.
     - ``signoff run signoff/hulrx.toml``, sparam, schematic: S11 -12.5 dB (ff_hot) to -14.8 dB (ss_cold). Lg is 5.63 nH once the pad and Ls are solved together (design notes, Input device).
   * - R7
     - The kit model has no gate resistance, so 4 to 7 ohm of poly fingers was missing from NF and S11.
     - minor
     - A kit poly resistor Rg in series with the input, sized from the finger geometry.
     - noise and sparam.
     - ``signoff run signoff/hulrx.toml``, noise at tt, schematic: 2.73 dB; Rg of 5.16 ohm is in every run, and a hand run with Rg shorted gave 0.33 dB less.
   * - R8
     - The pad had no capacitance, and 0.2 pF moves S11 at tt by about 3 dB.
     - minor
     - 150 fF pad estimate at RFIN, and Lg sized with it.
     - sparam.
     - included in every sparam and noise run
   * - R9
     - With CHARGE = 0, READY rose with the gate at about a quarter of its bias.
     - minor
     - Counts below 4 are taken as 4. The datasheet gives the least count that meets the rows at every corner.
     - the sequencer's self-checking bench (not built yet, listed in signoff/pending).
     - the sequencer takes counts below 4 as 4; its self-checking bench is pending.
   * - R10
     - Dropping bias_en needed clock edges, so a radio that stops the clock first keeps 4 mA flowing. Reset released with EN high must
       still wake.
     - minor
     - EN low clears the bias asynchronously, and the wake is level-triggered.
     - the sequencer's self-checking bench (not built yet, listed in signoff/pending).
     - the sequencer clears its outputs asynchronously on EN low; its self-checking bench is pending.
   * - R11
     - mu of at least 1.2 can't hold with near-lossless ports out of band.
     - minor
     - The stability row is mu of at least 1, printed with its frequency. A small series resistance in the Ctune branch is the damping.
     - the stability bench (not built yet, listed in signoff/pending).
     - not run yet
   * - R12
     - The sequencer runs in d_cosim and draws no current in ngspice.
     - minor
     - The datasheet adds the flow's power estimate and says so.
     - the flow bench (not built yet, listed in signoff/pending).
     - not run yet
   * - R13
     - One 200 um instance selects another model bin than a 5 um finger, and copies made with m share one mismatch draw.
     - minor
     - M1 and M2 are written so that the 5 um bin is selected, and M3 is its own instance.
     - an operating point at tt comparing one finger with the whole device.
     - hand operating point at tt: 40 fingers of 5 um draw 3.98 mA (40 times 99.45 uA), and one W 200 um instance would draw 4.40 mA. M1 and M2 are one instance per finger.
   * - R14
     - Smaller items: Cb as one 45 um plate breaks capm.6, a few nA printed in uA, tank detuning at the cap corners, device ratings in
       power-down.
     - minor
     - Cb is split into plates no wider than 40 um. powerdown lists ``idd_ua`` as printed. The tt gain is planned at 20 to 24 dB. The
       datasheet states the ratings.
     - sparam at every corner; powerdown at ff_hot.
     - Cb is two 31.5 um plates. ``signoff run signoff/hulrx.toml``, powerdown at ff_hot, schematic: 0.0038 uA.
   * - S1
     - The power-down row needs IREF off, but a wakeup bench with a constant IREF hides the case where the reference starts with EN. With
       EN low and IREF on, IREF flows through Rf and S_gc (about 90 uA). If IREF settles late, READY can rise with M1 off.
     - serious
     - IREF must be off while EN is low and valid at most 100 ns after EN rises, as the datasheet states. The wakeup bench starts from
       power-down with IREF off and switches it on 100 ns after EN, and the charge hold (8 cycles, 250 ns) covers that delay.
     - wakeup at every corner (gain error from READY on); powerdown at ff_hot with IREF off.
     - ``signoff run signoff/hulrx.toml``, schematic: READY 0.368 us after EN and a gain error of at most 0.019 dB at every corner with IREF full 100 ns after EN; power-down 0.0038 uA at ff_hot with IREF off.
