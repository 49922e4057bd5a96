Wake events
===========

The model (hulrx/model.py) was woken 1000 times at each process corner, with the temperature drawn uniformly from -40 to 85 C, the supply from 1.62 to 1.98 V (VDD and VDD_AO together), the time from EN to the next clock edge uniformly over one 32 MHz period, and the mirror ratio's error from a normal distribution of sigma 2.32 %. That sigma is the spread of the mirror ratio over 20 fixed-seed mismatch samples of the sparam bench at tt (extracted core, 9.266 to 10.095). The draws come from seed 2450 and are the same at every process. Process is not drawn, because its corners bound the process rather than sample it, so each corner has its own column. The mirror's error moves M1's current as IREF would, and with it the settled gain, through the gain's slope against that current between the bench's two moved operating points. The error at READY is taken relative to each event's own settled gain, which the mirror's error leaves unchanged to first order.

The model's parameters come from the model bench's block simulations, run at every point of a grid of temperatures (-40, 0, 40, 85 C) and supplies (1.62, 1.8, 1.98 V) at each process, and interpolated bilinearly between the grid's points, field by field. Each event runs the sequencer's count of CHARGE = 8 with the reference full 100 ns after EN, as the wakeup bench does, and also the least count of 4. The gain error is the model's mean over the 20 ns window that ends at READY, relative to the event's own settled gain, as the wakeup bench takes it. READY is counted from the sequencer's cycles and leaves out the bridge, flop and buffer delays (about 0.5 ns in the wakeup bench).

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss
     - ff
   * - READY after EN (us), CHARGE = 8
     - 0.3438 to 0.3750
     - 0.3438 to 0.3750
     - 0.3438 to 0.3750
   * - Gate voltage less its bias at READY (mV)
     - -0.222 to 1.224
     - -0.297 to 0.856
     - -0.194 to 1.650
   * - Gain error at READY (dB), least to most
     - 0.0000 to 0.0275
     - 0.0000 to 0.0164
     - 0.0000 to 0.0374
   * - Gain error at READY (dB), mean
     - 0.0111
     - 0.0057
     - 0.0147
   * - Settled gain with the mirror's error (dB)
     - 20.88 to 22.36
     - 18.71 to 20.08
     - 19.13 to 21.20
   * - READY after EN (us), CHARGE = 4
     - 0.2188 to 0.2500
     - 0.2188 to 0.2500
     - 0.2188 to 0.2500
   * - Gain error at READY (dB), CHARGE = 4, most
     - 0.0275
     - 0.0164
     - 0.0374
   * - Failures
     - 0
     - 0
     - 0

No event failed: every READY came within 1 us of EN, every gain at READY within 1 dB of its settled value, and every settled gain above 11 dB.

The interpolation was checked at three points off the grid, where the model bench was run once more. The model's figures from the interpolated parameters and from those fitted at the point differ by:

.. list-table::
   :header-rows: 1

   * - Point
     - Gain (dB)
     - Gain slope (dB/mV)
     - Release step (mV)
     - Gain error at READY (dB)
   * - tt, 20 C, 1.7 V
     - -0.0006
     - -0.00027
     - +0.0062
     - -0.0001
   * - ss, 60 C, 1.9 V
     - +0.0040
     - -0.00016
     - +0.0080
     - +0.0001
   * - ff, -20 C, 1.65 V
     - -0.0198
     - +0.00073
     - +0.0478
     - +0.0012

At every grid and check point the bench also compared the model's gain with the extracted macro's: the largest difference was 0.038 dB.

Made by ``make wake-events``, which runs:

- ``signoff sim signoff/hulrx.toml sparam --corner tt -j 2 --out build/wake_events/mismatch --samples 20``
- ``signoff sim build/wake_events/grid.toml model --corner (the 39 corners of build/wake_events/grid.toml) -j 2 --out build/wake_events/grid --samples 0``
- the events themselves, ``python3 -m hulrx.wake_events``
