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
     - RECORD_R1
   * - R2
     - nfet switches on the bias node have near-zero overdrive at ss_cold, so the fast charge stalls 50 to 120 mV short and the gain at
       READY is 2.5 to 4 dB low.
     - serious
     - S_cut moves into the source of M3 and switches at VSS. S_fc is an lvt nfet and pfet in parallel that shows at most 2 kOhm from
       0 to 1 V at ss_cold.
     - wakeup at ss_cold prints ``vrfg_release_v`` and ``vrfg_ready_v``; the switch bench prints ``s_fc_max_ohm`` at ss_cold and ff_hot.
     - RECORD_R2
   * - R3
     - Taking the settled gain from the last window of a short run passes a slow tail (a real 2 dB error reads 0.86 dB).
     - serious
     - gain_error_db is the largest distance over every window from READY to the end. The settled gain is the mean of the last two
       windows, and the measurement fails if they differ by more than 0.05 dB.
     - pytest case with a 3 us tail, which must fail.
     - RECORD_R3
   * - R4
     - Gain had no single definition. S21 into a 50 ohm port loads the tank and reads 10.6 dB where the gain into the mixer quad is about
       25 dB, and gain over the EMF differs from gain over the available voltage by 6.02 dB.
     - serious
     - Gain is 20 log10(\|V(RFOUT)\| / (Vs/2)), defined once in ``hulrx`` and used by sparam, wakeup and the model. sparam has only the
       mixer quad at RFOUT and takes S11 at the source plane.
     - pytest known answers (0 dB into 50 ohm, 6.02 dB into an open); sparam against wakeup gain at tt within 0.2 dB.
     - RECORD_R4
   * - R5
     - The longest run (wakeup) is 2 to 4 min a corner, and the planned CI time was too short.
     - serious
     - Stability moves to the second issue and IIP3 to the third. No planted fault is aimed at wakeup.
     - ``.ci/run`` prints the time of each step.
     - RECORD_R5
   * - R6
     - Lg sized without Cb resonates near 2.64 GHz.
     - minor
     - The sizing script sizes Lg against Ct in series with Cb and the pad.
     - sparam at every corner.
     - RECORD_R6
   * - R7
     - The kit model has no gate resistance, so 4 to 7 ohm of poly fingers was missing from NF and S11.
     - minor
     - A kit poly resistor Rg in series with the input, sized from the finger geometry.
     - noise and sparam.
     - RECORD_R7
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
     - RECORD_R9
   * - R10
     - Dropping bias_en needed clock edges, so a radio that stops the clock first keeps 4 mA flowing. Reset released with EN high must
       still wake.
     - minor
     - EN low clears the bias asynchronously, and the wake is level-triggered.
     - the sequencer's self-checking bench (not built yet, listed in signoff/pending).
     - RECORD_R10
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
     - RECORD_R13
   * - R14
     - Smaller items: Cb as one 45 um plate breaks capm.6, a few nA printed in uA, tank detuning at the cap corners, device ratings in
       power-down.
     - minor
     - Cb is split into plates no wider than 40 um. powerdown lists ``idd_ua`` as printed. The tt gain is planned at 20 to 24 dB. The
       datasheet states the ratings.
     - sparam at every corner; powerdown at ff_hot.
     - RECORD_R14
   * - S1
     - The power-down row needs IREF off, but a wakeup bench with a constant IREF hides the case where the reference starts with EN. With
       EN low and IREF on, IREF flows through Rf and S_gc (about 90 uA). If IREF settles late, READY can rise with M1 off.
     - serious
     - IREF must be off while EN is low and valid at most 100 ns after EN rises, as the datasheet states. The wakeup bench starts from
       power-down with IREF off and switches it on 100 ns after EN, and the charge hold (8 cycles, 250 ns) covers that delay.
     - wakeup at every corner (gain error from READY on); powerdown at ff_hot with IREF off.
     - RECORD_S1
