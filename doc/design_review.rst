Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. A second review of the
plan added case S1, a review of the first cut added T1 and T2, and the change of the mirror that T2 led to was reviewed in the same way
before it was built (B1 to B8). A review of the finished macro added U1 to U6, and the review of the plan for the redrawn core added V4,
which the redrawn core answers together with U1. The low-gain mode answers U5 and V1 to V3 and V5 of the same reviews. Its network
departs from the plan's steered cascode, so its own plan was reviewed before it was built by a reviewer who had only the specification,
the plan and that plan, which added L1 to L5. A review of the macro with the low-gain mode added W1 to W4, which the package work answers. Each finding below gives the failing case, its severity, the fix, and the test or run
that covers it. Where a run has been done for the record, its result is in the last column with the run that made it. "Extracted"
figures come from ``signoff run signoff/hulrx.toml`` with the drawn blocks extracted, and the coils, the fast-charge switch's own
bench and the drivers on their schematics. The records of R1 to U6 and V4 were made before the low-gain network was added, with
lna_core, the cascode divider and the tank capacitor drawn. The network, off, costs 0.3 to 0.5 dB of gain and up to 0.24 dB of
noise figure in high gain, and the README and the datasheet give every figure with it in place.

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
     - ``signoff run signoff/hulrx.toml``, extracted: Vds - Vdsat of M1 is 0.321 V at tt and 0.151 V at ss_cold (least 0.141 V, ss_hot), with CASG at 0.72 VDD since T2; mirror ratio 9.58 to 10.37 (ratio 10 since T2). Project rows headroom and mirror_ratio; the headroom is read from a bench-side finger held at M1's terminal voltages, which survives extraction.
   * - R2
     - nfet switches on the bias node have near-zero overdrive at ss_cold, so the fast charge stalls 50 to 120 mV short and the gain at
       READY is 2.5 to 4 dB low.
     - serious
     - S_cut moves into the source of M3 and switches at VSS. S_fc is an lvt nfet and pfet in parallel that shows at most 2 kOhm from
       0 to 1 V at ss_cold.
     - wakeup at ss_cold prints ``vrfg_release_v`` and ``vrfg_ready_v``; the switch bench prints ``s_fc_max_ohm`` at ss_cold and ff_hot.
     - ``signoff run signoff/hulrx.toml``, extracted, wakeup at ss_cold with CHARGE = 8: V(RFG) 0.9101 V at release and 0.9103 V at READY. S_fc 1253 ohm at ss_cold (project row fast_charge_switch, schematic); the gate moves by at most 1.03 mV from release to READY (ff_hot, project row release_step).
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
     - ``signoff run signoff/hulrx.toml``, extracted, sparam against settled wakeup gain: tt 22.060 / 22.058, ss_cold 20.359 / 20.331, ss_hot 19.236 / 19.208, ff_cold 21.710 / 21.732, ff_hot 20.248 / 20.269 dB, at most 0.028 dB apart with the 5 ps step of T1 (0.48 dB at 20 ps). Project row tone_gain. ``test_gain_of_a_50_ohm_source`` in tests/test_rf.py.
   * - R5
     - The longest run (wakeup) is 2 to 4 min a corner, and the planned CI time was too short.
     - serious
     - Stability moves to the second issue and IIP3 to the third. No planted fault is aimed at wakeup.
     - ``.ci/run`` prints the time of each step.
     - ``.ci/run`` on a clean clone with an empty HOME, 8 cores, with three drawn blocks and the model, mirror_drawn, logic, flow and iip3 benches in: install 5 s, build (sequencer and layouts) 1 s, tests 31 s, ``signoff run signoff/hulrx.toml`` 559 s, ``signoff run`` of lna_core, cascode_bias and tank_capacitor 7, 4 and 3 s, 610 s in all. One wakeup run takes 6.2 to 7.6 min a corner on one core at the 5 ps step of T1, the flow about 1 min and the iip3 bench about 3 min. With the low-gain mode's
       compression and mode_switch benches and four drawn blocks: install 3 s, build 1 s, tests 38 s (298), ``signoff run
       signoff/hulrx.toml`` 1101 s, the four block configurations 4 to 6 s each, 1161 s in all (clean clone of fe7b622, empty HOME,
       CI=true).
   * - R6
     - Lg sized without Cb resonates near 2.64 GHz.
     - minor
     - The sizing script sizes Lg against Ct in series with Cb and the pad.
     - sparam at every corner.
     - ``signoff run signoff/hulrx.toml``, sparam, extracted: S11 -11.0 dB (ff_cold) to -18.6 dB (ss_cold). Lg is 6.9 nH and Ls 1.3 nH, set with Cex on the redrawn core (design notes, Redrawn core).
   * - R7
     - The kit model has no gate resistance, so 4 to 7 ohm of poly fingers was missing from NF and S11.
     - minor
     - A kit poly resistor Rg in series with the input, sized from the finger geometry.
     - noise and sparam.
     - ``signoff run signoff/hulrx.toml``, noise, extracted: 2.09 dB at tt and 2.86 dB at ss_hot, with Rg of 6.6 ohm computed from the redrawn gate and its strapped buses (design notes, Redrawn core). Before the first layout a hand run with Rg shorted gave 0.33 dB less.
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
     - the sequencer's self-checking bench (every CHARGE from 0 to 15), and the wakeup bench at CHARGE = 4.
     - logic bench, no failure in 1419 checks (``signoff run signoff/hulrx.toml``). Wakeup at CHARGE = 4 with the drawn blocks extracted
       (``signoff sim signoff/hulrx.toml wakeup --at charge=4``, every corner): READY at 0.243 us, gain error at most 0.019 dB (ff_hot),
       so the least count is 4.
   * - R10
     - Dropping bias_en needed clock edges, so a radio that stops the clock first keeps 4 mA flowing. Reset released with EN high must
       still wake.
     - minor
     - EN low clears the bias asynchronously, and the wake is level-triggered.
     - the sequencer's self-checking bench (EN low with the clock stopped, EN high at the reset release).
     - logic bench, no failure (``signoff run signoff/hulrx.toml``).
   * - R11
     - mu of at least 1.2 can't hold with near-lossless ports out of band.
     - minor
     - The stability row is mu of at least 1, printed with its frequency. A small series resistance in the Ctune branch is the damping.
     - the stability bench at every corner (``stability.mu_min``, locked row stability).
     - ``signoff run signoff/hulrx.toml``, extracted: least mu 1.013 (ff_cold) to 1.027 (ss_hot), always at 10 GHz; see Stability below.
   * - R12
     - The sequencer runs in d_cosim and draws no current in ngspice.
     - minor
     - The datasheet adds the flow's power estimate and says so.
     - the flow bench, which reports the sequencer's power.
     - 24.8 uW at tt, awake with the clock running (``signoff run signoff/hulrx.toml``, flow bench), given in the datasheet beside the
       7.80 mW of the transistors.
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
     - Cb is two 31.5 um plates. ``signoff run signoff/hulrx.toml``, powerdown at ff_hot, extracted: 0.0034 uA. The plan's reason for two plates misread capm.6, which limits the plates' aspect ratio; the two square plates are kept because they span the amplifier strip (U6).
   * - S1
     - The power-down row needs IREF off, but a wakeup bench with a constant IREF hides the case where the reference starts with EN. With
       EN low and IREF on, IREF flows through Rf and S_gc (about 90 uA). If IREF settles late, READY can rise with M1 off.
     - serious
     - IREF must be off while EN is low and valid at most 100 ns after EN rises, as the datasheet states. The wakeup bench starts from
       power-down with IREF off and switches it on 100 ns after EN, and the charge hold (8 cycles, 250 ns) covers that delay.
     - wakeup at every corner (gain error from READY on); powerdown at ff_hot with IREF off.
     - ``signoff run signoff/hulrx.toml``, extracted: READY 0.368 us after EN and a gain error of at most 0.021 dB at every corner with IREF full 100 ns after EN; power-down 0.0034 uA at ff_hot with IREF off.
   * - T1
     - Settled wakeup gain against sparam gain at a 20 ps step: tt 21.31 / 21.34, ss_cold 18.83 / 19.31, ss_hot 17.56 / 18.02, ff_cold
       21.61 / 21.19, ff_hot 19.85 / 19.46 dB. At 10 ps and 5 ps the wakeup deck stopped at ss_cold with 'Timestep too small' at 67.5 ns
       and 290 ns.
     - serious
     - The gain difference is the trapezoidal rule's warping: at a step h a tone at f is answered as at f tan(pi f h) / (pi f h), 2.4695
       GHz for 2.45 GHz at 20 ps. The stop is a source breakpoint missed by 1e-20 s, inside which XSPICE's tolerance of 1e-10 tmax forces a
       step too short to solve. wakeup runs at 5 ps with ``.option minbreak=1f`` on a ``.tran`` line (design notes, Benches).
     - project row tone_gain (a 160 ns tone transient and an .ac of hulrx_analog in one deck, within 0.2 dB); R4's run at every corner.
     - ``signoff run signoff/hulrx.toml``, extracted: tone_gain -0.027 dB (ss_cold) to +0.023 dB (ff_cold); wakeup against sparam within
       0.028 dB at every corner (R4). No corner stops. One wakeup run takes 6.2 to 7.6 min a corner on one core, against 1.5 to 1.9 min at
       20 ps.
   * - T2
     - The one-finger M3 gave a mirror ratio of 34.8 to 44.0 over 20 tt samples (sigma 6.5 %), S11 moved by 2 dB over the samples, and the
       replica's Vds - Vdsat was 0.002 to 0.008 V at ff_hot.
     - serious
     - M3 is four fingers at 400 uA (ratio 10) with an eight-finger replica, and CASG is 0.72 VDD (design notes, Bias). The change was
       reviewed before it was built (B1 to B8).
     - project rows replica_headroom (at least 0.05 V, every corner), mirror_ratio_mismatch (9 to 11 over 20 tt samples), s11_mismatch
       (tt and ff_hot) and nf_mismatch (tt and ss_hot), 20 samples each.
     - ``signoff run signoff/hulrx.toml``, extracted: replica 0.063 V at ff_hot; ratio 9.27 to 10.10 over the tt samples (sigma 2.3 %);
       S11 at most -10.97 dB over the ff_hot samples; NF at most 2.91 dB over the ss_hot samples; gain 21.95 to 22.15 dB over the tt
       samples.
   * - B1
     - The comment of the divider gave R1 as 10.7 kOhm, which with 0.48 kOhm of S_div and 30 kOhm puts CASG at 0.7285 VDD, and the
       replica then has 0.049 V at ff_hot with high res.
     - serious
     - The drawn value was already 11.19 kOhm (l 22.6 um), which gives 0.720 VDD; the comment was wrong and is mended.
     - replica_headroom at every corner.
     - 0.063 V at ff_hot, 0.136 V at the crossing of ff transistors with high res and cap (Crossings below).
   * - B2
     - The change gave the replica's triode as the reason for M3's drain sitting below M1's at ff_hot. The replica is not near triode at
       0.72 VDD, and the 46 mV offset comes from the replica's lower drain voltage through DIBL.
     - minor
     - The reason is corrected in the design notes. The ratio stays within 10 % at every corner (10.52 at ff_hot).
     - mirror_ratio at every corner.
     - ``signoff run signoff/hulrx.toml``, extracted: 9.58 to 10.37.
   * - B3
     - S_cut of 40/0.15 is about 19 ohm at tt, not 16, and adds 3 to 6 % to the ratio; at ff_hot the ratio has little room, and over 20
       samples there it can pass 11.
     - minor
     - No change then: widening S_cut would lower the ratio at every corner and move ss_cold (9.74) further from 10. The ratio at
       ff_hot over 20 samples was run for the record. Once the extraction held wire resistance (W2) the ratio read 11.02 at ff_hot,
       and S_cut has 12 fingers since.
     - mirror_ratio; mirror_ratio_mismatch at tt.
     - ``signoff sim signoff/hulrx.toml sparam --corner ff_hot --samples 20``, extracted, on the core before it was redrawn: 10.08 to 10.88. Not run again on the redrawn core.
   * - B4
     - With 400 uA, IREF charges the gate node at about 89 mV/ns until CASG is up, so a reference that is on before bias_en overshoots the
       gate by up to 0.6 V at ss_cold, with M1 briefly near 6 mA.
     - minor
     - No change: the gate settles long before the release at the least count of 4 (error at most 0.4 mV in the review's runs), and no row
       is affected. Asserting fast_charge one cycle after bias_en would remove it at a cost of 31 ns, which the sequencer does not spend.
     - wakeup at every corner, with IREF full 100 ns after EN.
     - gain error at most 0.021 dB from READY on (S1).
   * - B5
     - With EN low and IREF left on, the reference's only path is Rf and S_gc, so the IREF node rises to the reference's compliance (or above
       VDD with an ideal source, through the S_fc pfet's junction).
     - minor
     - The IREF port rule (off while EN is low) stands, and the datasheet states what happens when it is broken.
     - powerdown with IREF off.
     - 0.0034 uA at ff_hot.
   * - B6
     - The active power was quoted as 7.95 mW; the budget's sum is 8.04 mW.
     - minor
     - The figure is taken from the run.
     - power at tt.
     - ``signoff run signoff/hulrx.toml``, extracted: 7.80 mW.
   * - B7
     - With an ideal 400 uA source, .op can land on a non-physical solution with the IREF node at hundreds of volts (seen in the review's own
       decks at ff_hot).
     - minor
     - Every sparam run prints the mirror ratio, which such a solution takes far outside 9 to 11, so the row fails rather than passes.
     - mirror_ratio at every corner and over the samples.
     - no run of the project's benches landed on such a solution.
   * - B8
     - A 0.48 kOhm S_div as a 0.15 um pfet leaks 0.3 uA at ff_hot.
     - minor
     - S_div was already 20/0.5 um for that reason (design notes, Bias).
     - powerdown at ff_hot.
     - 0.0034 uA.
   * - U1
     - M3 sat on a four-finger strip of its own, 0.29 to 1.61 um from its diffusion ends, while M1's fingers lay up to 17.45 um inside
       a 40-gate strip. The kit's model takes the stress of the diffusion edge from sa, sb and sd, which no extraction passes, so with
       the drawn distances the mirror ratio read 11.88 at tt and 12.31 at ff_cold while every extracted run read about 10.
     - serious
     - One strip of 116 gates: eleven tied-off dummies at each end, M1 and M2 stacked in pairs, and M3 with its replica in the middle,
       so that every active gate lies at least 5.13 um from an end (design notes, Redrawn core).
     - project rows mirror_ratio_drawn (every corner) and mirror_ratio_drawn_mismatch (20 samples at tt), from the mirror_drawn bench,
       which gives every finger of the extracted core its sa, sb and sd from the GDS; tests/test_diffusion.py.
     - ``signoff run signoff/hulrx.toml``: 9.56 (ss_cold) to 10.38 (ff_hot), and 9.24 to 10.07 over the tt samples, with M1's fingers
       5.13 to 46.05 um and M3's 23.17 to 28.01 um from an end. Before the redraw the same bench gave 11.88 to 12.31.
   * - U2
     - The kit's Magic deck leaves capm out of its stacking, so met4 over met3 inside a MIM capacitor counts as wiring between the
       plates on top of the device: about 175 fF on Cb, and 13 to 15 fF of the 21.9 fF from rfg to src on which Cex was tuned.
     - serious
     - Each top plate is reached by a few narrow met4 strips, whose edges the deck counts as well, so the count of strips is kept low
       (three on each Cb plate, two on Cex, four on Ccas and on Ctune). Cex, Lg, Ls and Ctune were tuned again on the new extraction.
     - the model bench prints the extracted wiring between the plates of Cb and of Cex (cb_wiring_ff, cex_wiring_ff) at every corner.
     - ``signoff run signoff/hulrx.toml``, model bench: 37.6 fF between the plates of Cb, of which 35.8 fF lies inside the plates,
       against 4.007 pF of device; 12.8 fF between the plates of Cex, of which 3.5 fF lies inside, against 0.167 pF. The share inside
       moves the input resonance by about 0.4 % (design notes, Redrawn core). Ccas 29.5 fF against 2.003 pF and Ctune 23.3 fF against
       2.080 pF (``signoff extract`` of each block).
   * - U3
     - The p tap between the M2 row and Cb had no metal, and M2's body lay 8.5 to 13.5 um from a connected tap, with no guard ring round
       the RF devices.
     - serious
     - A p+ guard ring with met1 round the strip, tied by four met1 straps to the vss ring, and no tap without metal. The first redrawn
       ring was tied only through the substrate, which LVS accepts and which the drawn-distance bench found (design notes).
     - the drawing, read for this row; drc in each block's configuration, which holds Magic's full rules.
     - ``python3 -m hulrx.diffusion taps lna_core cascode_bias low_gain_network`` on the drawn GDS (doc/records/tap_distance.txt):
       the farthest point of a diffusion lies 6.086 um from a tap contact in lna_core (the fast-charge nfet), 4.170 um in cascode_bias
       and 3.716 um in low_gain_network, against the kit's 15 um (LU.2, LU.3). The tank capacitor and the decoupling block have no
       diffusion.
   * - U4
     - The met2 sheet of m1_drain covered M1's sources and M2's drains: 41.0 fF from m1_drain to out and 41.1 fF to src.
     - serious
     - M1's drain and M2's source share one diffusion in each of 40 cascode pairs, with one licon and an li pad for its
       label and no metal. The first stacked drawing ran src and out 0.4 um apart and read 31.3 fF from out to src and 7.7 fF from
       out to rfg, so src and out now rise on pads to straps 1.4 um apart.
     - the model bench prints cascode_out_ff and cascode_src_ff at every corner; the stability bench prints mu over both ranges and
       S12 at 2.45 GHz.
     - ``signoff run signoff/hulrx.toml``: 3.50 fF from the cascode nodes to out and 4.62 fF to src. mu is at least 1.013 (ff_cold) from
       0.1 to 10 GHz and 1.011 (ff_cold, 23.9 GHz) to 40 GHz. S12 is -37.6 dB at tt and -36.1 dB at ff_cold, against -45 dB at tt
       before the redraw, because src and out strips now alternate 0.88 um apart.
   * - U5
     - The macro compresses below the largest input a Bluetooth LE receiver must take (-10 dBm, the Bluetooth Core Specification's
       maximum usable input level): input 1 dB compression -12.5 dBm at ss_cold, and M2 swings 2.25 V from drain to source at -10 dBm.
     - serious
     - A low-gain mode selected by LOW_GAIN: a switched capacitor across Ls and a switched shunt at the gate input (the low-gain
       network), with its match, noise, compression, device voltages, settling and stability as project rows.
     - project rows gain_step, s11_low, nf_low, p1db_low, p1db_high, vds_peak_low, mode_settle, stability_low and model_gain_low.
     - ``signoff run signoff/hulrx.toml``, extracted: step 9.96 (ff_hot) to 11.79 dB (ss_cold); input 1 dB compression in low gain
       -4.48 dBm at ss_hot and up to 3.29 dBm at ff_cold; at -10 dBm in low gain the largest drain-source peak is 1.62 V (M2, tt).
       High gain reaches 1.98 V on M2 at -13.4 dBm (ff_cold), which the datasheet gives as the level above which low gain must be used.
   * - U6
     - Smaller items: S_fc's outer p+ strips on rfg in the VDD well; the least mu at the top of the 0.1 to 10 GHz sweep; the sizing
       script's Cgs from the operating point, which leaves out overlap; the capm.6 comment misquoting the rule.
     - minor
     - S_fc's outer strips are on iref, so rfg carries 3.5 um2 of the pfet's p+ instead of 5.2 um2. The stability bench sweeps to
       40 GHz. design/size_lna.py takes Cgg and Cgd from a held finger's gate current. The comment on Cb gives the plates' real reason.
     - project row stability_wide (least mu over 0.1 to 40 GHz, at least 1, printed with its frequency); ``python3
       design/size_lna.py``.
     - ``signoff run signoff/hulrx.toml``: least mu to 40 GHz 1.011 (ff_cold, 23.9 GHz) to 1.025 (ss_hot); at tt, ss_cold, ss_hot
       and ff_hot it lies at 40 GHz, the top of the sweep. The sizing script now gives Cgs 299 fF and Cex 0.344 pF, where it gave 152 fF
       and 0.490 pF.
   * - V1
     - M1 compresses on its own near -10 dBm at ss_cold, so a step taken after M1 cannot reach -5 dBm of compression in low gain.
     - serious
     - The step is taken in M1's signal current: Cs across Ls raises the source impedance about four times at 2.45 GHz, and the shunt
       at the gate input takes the rest and holds the match. Nothing is switched after M1.
     - project row p1db_low at every corner; the compression bench prints the peak drain-source voltage of M1, M2 and both switches.
     - Hand runs with the tank replaced by 20 ohm to VDD (design notes, Low-gain mode): M1 alone loses 1 dB near -12 dBm at ss_cold
       and ss_hot, and CASG at VDD - 0.05 V does not move that. With the network, ``signoff run signoff/hulrx.toml`` reads -4.48 dBm
       at ss_hot and -3.58 dBm at ss_cold.
   * - V2
     - A steering device driven from VDD_AO against CASG moves the step with the supply, and switching gate width onto CASG kicks it.
     - serious
     - No device of the mode sits on CASG, the cascode node, RFG or the mirror, so a mode edge moves no bias. The network's two switches
       are nfets at VSS, driven on and off from one inverter on VDD_AO.
     - project rows gain_step (9 to 15 dB at every corner) and mode_settle (whole macro with its sequencer).
     - ``signoff run signoff/hulrx.toml``: the step spans 9.96 to 11.79 dB over 1.62 to 1.98 V and -40 to 85 C, and the gain settles
       within 1 dB in 0.086 to 0.115 us after the pin's edge, of which about 94 ns is the synchroniser.
   * - V3
     - A switched load at RFOUT cannot stay off, since RFOUT swings about 1 V above VDD at -10 dBm in high gain.
     - serious
     - Nothing of the mode is at RFOUT. The switches sit at VSS, on nodes that swing by less than 0.25 V in high gain at -10 dBm.
     - project row p1db_high, run with the network in place and off.
     - ``signoff run signoff/hulrx.toml``: input 1 dB compression in high gain -12.46 dBm at ss_cold (at least -13 dBm), against
       -12.5 dBm before the network.
   * - V4
     - At the 0.44 um gate pitch the edge stress settles about 5 um in, so a four-finger reference strip with a dummy or two repeats U1.
     - serious
     - As U1: at least 5.13 um of the same diffusion with tied-off dummy gates past every active gate, and the reference in the middle
       of the strip that holds M1.
     - as U1.
     - as U1.
   * - V5
     - READY can rise during a gain step: a mode applied only after READY lands the whole step after READY, and an edge in the last
       cycles before READY lets READY rise mid-step.
     - serious
     - The sequencer synchronises LOW_GAIN through two flops on the same clear as EN, loads the mode with bias_en, and holds READY for
       two cycles after any change of the mode before READY. After READY a mode edge leaves READY high.
     - logic bench cases for a mode edge at bias_en, during the charge, at the release, on the cycle of READY, after READY, with EN low
       and across reset; the reset test with LOW_GAIN from x; a wakeup run at ss_hot with LOW_GAIN high from the start.
     - ``signoff sim signoff/hulrx.toml logic``: 54 cases and 3052 checks, bench_failures 0, reset_unknowns 0 over 960 power-ups.
       doc/records/wakeup_low_gain.txt (ss_hot, LOW_GAIN high from the start).
   * - L1
     - The step and the low-gain noise figure rest on the MIM and on the poly resistor, whose corners are independent. With poly high
       and MIM low the step falls, and with poly low and MIM high the noise figure rises.
     - serious
     - The crossings gain five corners with the MIM and poly apart. No setting of Cs, its series resistance and the shunt meets both
       rows at both of them (design notes, Low-gain mode), so the two cases are listed.
     - ``make crossings``.
     - ``signoff sim design/crossings.toml sparam noise``, extracted: step 8.96 dB at ss_hot with poly high and MIM low (at least 9),
       noise figure in low gain 10.02 dB at ss_hot with poly low and MIM high (at most 10), both listed and not mended. The crossings
       with both passives moved together meet every row.
   * - L2
     - Above the resonance of Cs with Ls the source is capacitive, which gives a negative real part at the gate; only the shunt, Rg
       and the loss of Lg keep the input passive in low gain.
     - minor
     - The resonance lies 14 % above the band. Both switches are on one net and one driver, so Cs is never on without the shunt.
     - project row stability_low (least mu in low gain to 40 GHz, printed with its frequency).
     - ``signoff run signoff/hulrx.toml``: least mu in low gain 1.011 (ff_cold, 40 GHz). Hand runs with Rg at 4 ohm and at the MIM
       and poly crossings read at least 1.011.
   * - L3
     - Cs is sized for Ls of 1.3 nH; a retune of Ls to 1.7 to 2 nH would pull the resonance into the band or below it.
     - minor
     - design/size_lna.py gives Cs from the built Ls for a resonance 1.14 times the band, and the netlist says that Cs follows Ls.
     - ``python3 design/size_lna.py``.
     - 2.50 pF, 35.2 um, against the drawn 35 um.
   * - L4
     - The peak-voltage row is held at -10 dBm, while the mode is used up to its compression point; M2 nears 1.98 V at -3 dBm.
     - minor
     - The compression bench also prints the largest drain-source peak at -5 dBm in low gain, and the datasheet gives the level at
       which low gain reaches 1.98 V.
     - the figure vds_peak_low_5dbm_v, which gates nothing.
     - ``signoff run signoff/hulrx.toml``: at most 1.84 V at -5 dBm (tt).
   * - L5
     - The shunt was said to be 240 ohm, and the MIM's bottom plate to face the quiet end; src swings with M1's current.
     - minor
     - The comments give 200 ohm at tt with the 38 ohm of its switch. The bottom plate is on cs_node, which sits at VSS in low gain.
     - LVS of signoff/low_gain_network.toml.
     - ``signoff run signoff/low_gain_network.toml``: SIGNOFF PASS.

   * - W1
     - Every bench tied VSS to the simulator's ground. With VDD and VSS each through a bond wire the macro is unstable: 0.30 mu at
       tt with 0.5 nH, and below zero with 1 nH, because Ctune returned the tank's current to the VSS that Ls's return shares.
     - serious
     - Ctune and its damping resistor return to VDD. A drawn decoupling block of 4.94 pF with 82 ohm damps the loop of the VDD and VSS
       wires. The sequencer, its buffers and the drivers return to VSS_AO, a pin of their own. A pin of its own for Ls was weighed and
       left out (design notes, Package). A package bench with a wire on every supply and ground pin holds four rows at every corner,
       and the planted short of the block's resistors must fail its stability row.
     - project rows stability_package, stability_package_low, gain_package, s11_package and nf_package; the package bench prints mu
       at 0.25 and 1 nH and the clock harmonic; fault decoupling_resistor_shorted; ``make wakeup-package``.
     - ``signoff run signoff/hulrx.toml``, extracted: least mu 1.121 (ff_cold, 4.26 GHz), low gain 1.149, gain 18.13 dB (ss_hot),
       S11 -10.11 dB (ff_cold), noise figure 3.43 dB (ss_hot); mu 1.064 at 0.25 nH and 1.086 at 1 nH (ff_cold); clock harmonic
       -127.7 dBm (ff_cold) referred to RFIN, -97.6 dBm at tt with the logic on VSS. The fault reads mu -1.0 to -1.2 and is caught.
       doc/records/wakeup_package.txt.
   * - W2
     - The src strap was fed at its left end only and the extraction held capacitance only, so the strap's drop of 1 to 4 mV was in no
       run.
     - serious
     - lna_core is extracted with wire resistance in both configurations that list it. The strap is fed at its middle, and a met3 bar
       returns S_cut's sources to the VSS port. The macro's benches take signoff's network reduced to the bias paths
       (hulrx/rc_netlist.py), which reads the drawn ratio within 0.1 % of the whole network. With the contacts' resistance now seen, S_cut
       has 12 fingers.
     - mirror_ratio_drawn and its mismatch row, mirror_ratio; ``signoff run signoff/lna_core.toml`` on the whole network.
     - doc/records/mirror_ratio_strap.txt: drawn ratio at ff_hot 10.934 with the end feed, 11.183 with the middle feed, 11.013 with
       the met3 return, 10.567 with 12 fingers; 9.57 to 10.22 over 20 samples at tt. Resistance from the src port to M1's sources
       1.53 ohm with the end feed, 1.01 ohm with the middle feed. ``signoff run signoff/hulrx.toml``: 9.85 to 10.55. CI's time on a clean
       clone rose from 1177 s (hulrx 1117 s) to 1586 s (hulrx 1405 s), with the wake-up's time-out raised to 30 minutes and KLU in
       the transient benches (design notes, Package).
   * - W3
     - Strong signals on the redrawn core: input compression near -12 dBm at the slow corners.
     - serious
     - Answered by the low-gain mode (L1 to L5), and held with the package changes.
     - project rows p1db_high and p1db_low.
     - ``signoff run signoff/hulrx.toml``: p1db_high -12.48 dBm (ss_cold), p1db_low -4.55 dBm (ss_hot).
   * - W4
     - The farthest diffusion lies just over 6.0 um from a tap contact, not within it, and the control gates of lna_core have no
       antenna diode.
     - minor
     - The tap figure is measured on the drawing. No diode is added, because Magic's resistance extraction can fail on diodes; the
       datasheet gives the longest route on each metal layer that may drive each control gate.
     - ``python3 -m hulrx.diffusion taps`` and ``python3 -m hulrx.diffusion antenna``.
     - doc/records/tap_distance.txt: 6.086 um in lna_core (the fast-charge nfet), 4.170 um in cascode_bias, 3.716 um in
       low_gain_network. doc/records/antenna_routes.txt: the tightest net is lna_core's bias_en_b (0.30 um2 of gate), 155 um on met1
       and 71 um on met3 or met4.
   * - D1
     - The documents allowed a 1 nH VSS wire, and Lg 10 % low in the package, where S11 fails -8 dB.
     - minor
     - The README and the datasheet state where the match holds.
     - documents only
     - no run

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges, with every drawn block
extracted: ``make crossings`` (``signoff sim design/crossings.toml sparam noise stability tone_gain mirror_drawn switch wakeup
powerdown compression mode_switch`` at the nine corners of design/crossings.toml). Since the low-gain network rests on both the MIM and
the poly resistor, five of the crossings move the two passives apart. The compression bench first ran with 60 ns a level and failed
at ff with 1.98 V, -40 C, res low and cap high, where the +9 dBm level in low gain had not settled (0.050 dB between its windows); it
now runs 80 ns a level, and that crossing is from ``signoff sim design/crossings.toml compression`` with the longer level.

Three figures miss their rows at a crossing, and are listed rather than mended: the step (8.96 dB against 9 dB) and the input 1 dB
compression in high gain (-13.06 dBm against -13 dBm) at ss, 1.62 V, 85 C with poly high and MIM low; the noise figure in low gain
(10.02 dB against 10 dB) at ss, 1.62 V, 85 C with poly low and MIM high; and the input 1 dB compression in high gain (-13.26 dBm) at ss,
1.62 V, 85 C with both passives low. The step and the noise figure trade against each other at the MIM and poly crossings (L1, design
notes). The compression in high gain is M1's own (V1), with more of the source's voltage at its gate where the match is best. Every
other row is met at every crossing.

.. list-table:: High gain and the wake-up
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - M1 Vds - Vdsat (V)
     - Replica Vds - Vdsat (V)
     - Mirror ratio
     - Mirror ratio, drawn distances
     - mu to 10 GHz
     - mu to 40 GHz
     - S_fc (ohm)
     - READY (us)
     - Gain error (dB)
     - Release step (mV)
     - Power-down (uA)
   * - ff, 1.62 V, 85 C, res and cap low
     - 19.11
     - -10.6
     - 2.74
     - 0.235
     - 0.319
     - 10.11
     - 10.11
     - 1.019
     - 1.017
     - 351
     - 0.368
     - 0.039
     - 1.82
     - 0.00302
   * - ss, 1.98 V, -40 C, res and cap high
     - 19.98
     - -18.4
     - 1.85
     - 0.396
     - 0.309
     - 9.52
     - 9.49
     - 1.017
     - 1.016
     - 229
     - 0.368
     - 0.005
     - 0.16
     - 0.00011
   * - ss, 1.62 V, 85 C, res and cap low
     - 19.66
     - -11.7
     - 2.73
     - 0.136
     - 0.439
     - 9.91
     - 9.89
     - 1.018
     - 1.017
     - 600
     - 0.368
     - 0.017
     - 1.01
     - 0.00108
   * - ff, 1.98 V, -40 C, res and cap high
     - 20.34
     - -17.9
     - 1.64
     - 0.543
     - 0.136
     - 9.83
     - 9.83
     - 1.018
     - 1.016
     - 125
     - 0.368
     - 0.002
     - 0.01
     - 0.00011
   * - ss, 1.62 V, 85 C, res low, cap high
     - 19.05
     - -15.0
     - 2.97
     - 0.136
     - 0.439
     - 9.91
     - 9.89
     - 1.019
     - 1.018
     - 600
     - 0.368
     - 0.016
     - 0.88
     - 0.00108
   * - ss, 1.62 V, 85 C, res high, cap low
     - 19.38
     - -12.4
     - 2.85
     - 0.141
     - 0.433
     - 9.91
     - 9.89
     - 1.026
     - 1.024
     - 600
     - 0.368
     - 0.019
     - 1.11
     - 0.00108
   * - ff, 1.98 V, 85 C, res high, cap low
     - 19.43
     - -11.7
     - 2.62
     - 0.504
     - 0.059
     - 10.38
     - 10.38
     - 1.026
     - 1.024
     - 157
     - 0.368
     - 0.022
     - 1.12
     - 0.00335
   * - ff, 1.98 V, 85 C, res low, cap high
     - 18.95
     - -14.8
     - 2.74
     - 0.500
     - 0.063
     - 10.37
     - 10.38
     - 1.019
     - 1.018
     - 157
     - 0.368
     - 0.018
     - 0.89
     - 0.00335
   * - ff, 1.98 V, -40 C, res low, cap high
     - 20.60
     - -17.3
     - 1.57
     - 0.540
     - 0.140
     - 9.83
     - 9.83
     - 1.012
     - 1.012
     - 125
     - 0.368
     - 0.001
     - 0.02
     - 0.00011

.. list-table:: Low gain
   :header-rows: 1

   * - Crossing
     - Step (dB)
     - S11 low (dB)
     - NF low (dB)
     - P1dB high (dBm)
     - P1dB low (dBm)
     - Peak Vds at -10 dBm, low (V)
     - Peak Vds at -5 dBm, low (V)
     - High gain reaches 1.98 V (dBm)
     - Mode settling (us)
     - mu low to 40 GHz
   * - ff, 1.62 V, 85 C, res and cap low
     - 9.58
     - -13.3
     - 8.42
     - -10.54
     - -0.92
     - 1.47
     - 1.65
     - -8.0
     - 0.114
     - 1.0172
   * - ss, 1.98 V, -40 C, res and cap high
     - 12.41
     - -15.0
     - 8.17
     - -9.11
     - 1.95
     - 1.67
     - 1.82
     - -13.9
     - 0.114
     - 1.0162
   * - ss, 1.62 V, 85 C, res and cap low
     - 9.85
     - -13.3
     - 8.46
     - -13.26
     - -3.64
     - 1.57
     - 1.73
     - -9.3
     - 0.114
     - 1.0170
   * - ff, 1.98 V, -40 C, res and cap high
     - 13.11
     - -14.8
     - 8.13
     - -9.90
     - 4.05
     - 1.54
     - 1.69
     - -12.4
     - 0.114
     - 1.0163
   * - ss, 1.62 V, 85 C, res low, cap high
     - 11.08
     - -14.5
     - 10.02
     - -12.20
     - -3.70
     - 1.52
     - 1.65
     - -8.4
     - 0.114
     - 1.0176
   * - ss, 1.62 V, 85 C, res high, cap low
     - 8.96
     - -16.0
     - 7.86
     - -13.06
     - -4.37
     - 1.58
     - 1.75
     - -8.8
     - 0.114
     - 1.0237
   * - ff, 1.98 V, 85 C, res high, cap low
     - 9.04
     - -15.9
     - 7.65
     - -9.16
     - 1.41
     - 1.60
     - 1.81
     - -10.9
     - 0.113
     - 1.0237
   * - ff, 1.98 V, 85 C, res low, cap high
     - 11.50
     - -13.9
     - 10.00
     - -7.97
     - 3.53
     - 1.52
     - 1.67
     - -10.4
     - 0.113
     - 1.0176
   * - ff, 1.98 V, -40 C, res low, cap high
     - 14.22
     - -12.0
     - 8.93
     - -9.95
     - 5.09
     - 1.52
     - 1.66
     - -12.8
     - 0.114
     - 1.0117

The tone gain of the tone_gain bench lies within 0.047 dB of .ac at every crossing, and the compression bench's step within 0.031 dB
of the .ac step. The least margins elsewhere are M1's headroom with slow transistors at 1.62 V and 85 C with low passives (0.136 V
against 0.1 V) and the release step at ff and 1.62 V (1.82 mV against 3 mV).

Stability
---------

``signoff run signoff/hulrx.toml`` runs the stability bench at every corner: the macro from the source plane (ahead of Lg) to RFOUT,
with the mixer quad in place, port 2 at 50 ohm returned to VDD, and two .ac runs from 0.1 to 40 GHz in 5 MHz steps. The locked row
holds the least mu over 0.1 to 10 GHz, and the project row stability_wide the least over the whole sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least mu to 10 GHz
     - At
     - Least mu to 40 GHz
     - At
     - S12 at 2.45 GHz (dB)
   * - tt
     - 1.019
     - 10 GHz
     - 1.017
     - 40 GHz
     - -37.6
   * - ss_cold
     - 1.018
     - 10 GHz
     - 1.016
     - 40 GHz
     - -38.6
   * - ss_hot
     - 1.027
     - 10 GHz
     - 1.025
     - 40 GHz
     - -39.2
   * - ff_cold
     - 1.013
     - 10 GHz
     - 1.011
     - 23.9 GHz
     - -36.1
   * - ff_hot
     - 1.019
     - 10 GHz
     - 1.017
     - 40 GHz
     - -36.1

Out of band both ports are nearly lossless, so mu stays close to 1/\|S22\| and falls slowly with frequency. At four corners its least
value lies at 40 GHz, the top of the sweep, and at ff_cold it lies at 23.9 GHz. Hand
runs on the schematic before the core was first drawn gave mu of 1.67 at 2.45 GHz at tt, and showed that the 0.5 ohm in series with
Ctune lifts the least mu at 10 GHz from 1.001 to 1.02, so the damping widens a thin margin rather than setting it.
