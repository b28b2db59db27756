montile datasheet
=================

{{GENERATED}}

montile is a per-tile clock generator for an accelerator with voltage and frequency scaling. It gives each tile 1.5 to 3.0 GHz in 250 MHz steps (N = 6 to 12) from a shared 250 MHz reference, and retunes whenever the tile's operating point changes. The loop is an integer-N charge-pump PLL whose oscillator is a five-stage inverter ring on a regulated supply that follows the loop filter voltage. A MASH 1-1 delta-sigma modulator on the feedback divider and a threshold sampler at the phase detector let montile measure its own jitter transfer and trim its pump current, and so its bandwidth, at each divide ratio.

montile is a pre-layout design on the ASAP7 predictive models, LVT devices, at 0.7 V ±5 % from -40 to 125 °C. Every figure of the analog blocks and the loop on this page comes from a schematic simulation or from the phase-domain model, as marked, and none from a layout. The logic's flow rows, where the run has them, come from its routed layout.

.. code-block:: text

               +-----+ up,upb +-----------+ vctrl  +-----------+ vreg  +----------+  ck   +--------+  spine
    ref_clk -->| pfd |------->| chargepump|---+--->| regulator |------>| ring (5) |--+--->| buffer |-- 300 fF RC
    250 MHz    |     | dn,dnb | 4b trim   |   |    +-----------+       | 3b bands |  |    +--------+
               +-----+        +-----------+ +-+--------+               +----------+  |
                  ^                ^ ibias  |loopfilter|                              |
                  | fb_clk   +------+       | R,C1,C2  |                              |
                  |          | bias |       +----------+                              |
                  |          +------+                                                 |
                  |      +------------------------------------------------------------+
                  |      v
                  |   +---------------------+  n_prog[3:0]  +----------------------------------+
                  +---| divider 3 x TSPC 2/3|<--------------| logic (SystemVerilog)            |
                  |   | N = 4..15           |               | sequencer, band search, lock,    |
                  |   +---------------------+               | registers, MASH 1-1 and sine,    |
                  +-->+-------------------+  late           | threshold counter, trim          |
    ref_clk --------->| sampler (tau_th)  |---------------->| band, trim, preset to the analog |
                      +-------------------+                 +----------------------------------+

The analog blocks sit in the SPICE subcircuit ``montile_core`` and the logic in the SystemVerilog module ``montile_logic``. Both run from the same ``ref_clk``.

Ports
-----

These are the ports that you connect in the tile. The logic's ports are described in full on the page Logic, section Ports.

.. list-table::
   :header-rows: 1
   :widths: 16 9 7 16 52

   * - Port
     - Direction
     - Width
     - Domain
     - Function
   * - ``ref_clk``
     - input
     - 1
     - reference
     - 250 MHz reference, rising edge active. It drives the PFD, the sampler (``ref`` of ``montile_core``) and the logic
   * - ``rst_n``
     - input
     - 1
     - asynchronous
     - Reset, active low. The logic releases it separately on each clock
   * - ``reg_write``
     - input
     - 1
     - ``ref_clk``
     - Register write strobe
   * - ``reg_address``
     - input
     - 4
     - ``ref_clk``
     - Register address
   * - ``reg_write_data``
     - input
     - 16
     - ``ref_clk``
     - Data for a write
   * - ``reg_read_data``
     - output
     - 16
     - ``ref_clk``
     - Contents of the register at ``reg_address``, combinational
   * - ``locked``
     - output
     - 1
     - ``ref_clk``
     - Loop locked at the N in use
   * - ``cal_fail``
     - output
     - 1
     - ``ref_clk``
     - The last band search, trim or modulator request failed
   * - ``busy``
     - output
     - 1
     - ``ref_clk``
     - A retune, band search, self-test or trim is running
   * - ``spine_near``
     - output
     - 1
     - ``ck``
     - Output of the spine buffer, which drives the tile's clock spine
   * - ``spine_far``
     - output
     - 1
     - ``ck``
     - Far end of the spine. The ``buffer`` cell models the spine as ten sections of 15 Ohm and 30 fF
   * - ``ibias``
     - input
     - 1
     - analog
     - 10 µA bias current from the tile's reference generator. Every bench feeds it from an ideal current source
   * - ``vdd``, ``vss``
     - supply
     - 1 each
     - analog
     - 0.7 V ±5 % and ground
   * - ``vctrl``, ``vreg``, ``ck``
     - output
     - 1 each
     - analog
     - Loop filter voltage, ring supply and ring clock, brought out of ``montile_core`` for benches. Leave them unloaded

The logic and ``montile_core`` are joined by the nets below, which you don't connect yourself.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 46

   * - Net
     - From, to
     - Width
     - Function
   * - ``band``
     - logic to ring
     - 3
     - Ring band code, 0 slowest
   * - ``trim``
     - logic to pump
     - 4
     - Pump trim code, (code + 4) x 2.5 µA
   * - ``preset``
     - logic to pump
     - 2
     - Loop filter preset: 0 off, 1 middle of the window, 2 low edge, 3 high edge
   * - ``n_prog``
     - logic to divider
     - 4
     - Divider word, launched on the rising edge of ``fb_clk``. The word launched on ``fb`` edge k sets the interval from edge k+1 to k+2
   * - ``fb`` (``fb_clk``)
     - divider to PFD, sampler and logic
     - 1
     - Feedback clock
   * - ``late``
     - sampler to logic
     - 1
     - 1 when the ``fb`` edge came more than tau_th after the ``ref`` edge

Registers
---------

Each register is 16 bits wide and is written on the rising edge of ``ref_clk`` that samples ``reg_write`` high. Unused bits read 0 and ignore writes. The tables below give the bits of ``COMMAND`` and ``STATUS``, and the page Logic, section Registers, gives the fields of ``AMPLITUDE_BITS`` and ``TABLE_DATA``. A time in reference cycles is the register's value, and 0 acts as 1.

.. list-table::
   :header-rows: 1
   :widths: 7 18 14 8 53

   * - Address
     - Name
     - Access
     - Reset
     - Function
   * - 0
     - ``TARGET``
     - read, write
     - 12
     - Divide ratio N. A write of 6 to 12 starts a retune, any other value sets ``error``
   * - 1
     - ``COMMAND``
     - write
     -
     - Bit 0 ``search``, bit 1 ``measure``, bit 2 ``trim``, bit 3 ``clear``
   * - 2
     - ``STATUS``
     - read, write 1 to clear
     - 0
     - ``locked``, ``cal_fail``, ``busy``, ``error``, ``runaway``, ``lost``, ``timeout``, sequencer state and N in use
   * - 3
     - ``TONE_STEP``
     - read, write
     - 1311
     - Self-test tone, f_m = ``TONE_STEP`` x f_fb / 65536
   * - 4
     - ``TRIM_TARGET``
     - read, write
     - 2048
     - A* code (A* x 8192) that the trim aims for
   * - 5
     - ``RESULT``
     - read
     - 0
     - A* code of the last reading, 4096 when no trial crossed
   * - 6
     - ``WINDOW``
     - read, write
     - 256
     - Reference cycles counted for each of the eight seeds of a reading
   * - 7
     - ``SETTLE``
     - read, write
     - 64
     - Reference cycles waited after a new amplitude or seed is valid
   * - 8
     - ``TEST_SETTLE``
     - read, write
     - 1024
     - Reference cycles waited after a trim code changes; each step of the ramp into and out of the tone waits an eighth of it
   * - 9
     - ``COUNT_THRESHOLD``
     - read, write
     - 0
     - A reading crosses when its count exceeds this value
   * - 10
     - ``AMPLITUDE_BITS``
     - read, write
     - 28
     - Resolution of the search for A* and width of the gate
   * - 11
     - ``BAND_SETTLE``
     - read, write
     - 13
     - Reference cycles from a band or preset change to the start of its count
   * - 12
     - ``LOCK_TIMEOUT``
     - read, write
     - 512
     - Reference cycles of lock wait before a time-out
   * - 13
     - ``TABLE_SELECT``
     - read, write
     - 6
     - N of the table entry that ``TABLE_DATA`` shows
   * - 14
     - ``TABLE_DATA``
     - read, write
     -
     - Band, trim code and valid bit of that N
   * - 15
     - ``LAST_COUNT``
     - read
     - 0
     - Gated late count of the last reading over its eight windows

A write to ``COMMAND`` starts one command a bit. A command that is not allowed at that moment sets ``error`` and does nothing else.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - Bit
     - ``COMMAND``
     - Function
   * - 0
     - ``search``
     - Clear the valid bit of the N in use and retune, which searches the bands again
   * - 1
     - ``measure``
     - Take one self-test reading at ``TONE_STEP`` and put A* in ``RESULT``. Only while locked and not busy
   * - 2
     - ``trim``
     - Trim the pump code of the N in use towards ``TRIM_TARGET`` at ``TONE_STEP``. Only while locked and not busy
   * - 3
     - ``clear``
     - Clear every valid bit of the table. Only while not busy

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - Bit
     - ``STATUS``
     - Function
   * - 0
     - ``locked``
     - Same as the ``locked`` output
   * - 1
     - ``cal_fail``
     - Same as the ``cal_fail`` output. Cleared when a retune or command starts
   * - 2
     - ``busy``
     - Same as the ``busy`` output
   * - 3
     - ``error``
     - A rejected N, command or table write. Write 1 to clear
   * - 4
     - ``runaway``
     - A lock window counted too few feedback cycles. Write 1 to clear
   * - 5
     - ``lost``
     - Lock was lost, or a time-out ended a lock wait. Write 1 to clear
   * - 6
     - ``timeout``
     - The modulator did not acknowledge a request in time. Write 1 to clear
   * - 11 to 8
     - ``state``
     - Sequencer state, in the table below
   * - 15 to 12
     - ``n``
     - N in use

The sequencer's state gives the mode that montile is in.

.. list-table::
   :header-rows: 1
   :widths: 10 18 72

   * - ``state``
     - Mode
     - Meaning
   * - 0
     - idle
     - Stopped, after reset or a failure
   * - 1
     - search
     - Band search running
   * - 2
     - release
     - Loop released, modulator set to N
   * - 3
     - lock wait
     - Waiting for lock
   * - 4
     - locked
     - Locked at N
   * - 5
     - runaway
     - Filter held at the low edge after a runaway
   * - 6
     - test start
     - Mean ratio ramping up to N + 1/2
   * - 7
     - measure
     - Searching for A*
   * - 8
     - trim
     - Trim search running
   * - 9
     - test stop
     - Mean ratio ramping down to N
   * - 10
     - failed
     - Stopped with ``cal_fail``

Operation
---------

Start-up
~~~~~~~~

1. Bring up ``vdd``, ``ibias`` and ``ref_clk``.
2. Hold ``rst_n`` low. The outputs take their reset values at once, with no clock running: band 4, trim code 6, preset 1 (vctrl held mid-window), ``n_prog`` = 12, and ``locked``, ``cal_fail`` and ``busy`` low.
3. Release ``rst_n``. The logic starts a retune to N = 12 (3.0 GHz) by itself. It searches the bands, releases the filter and waits for lock, with ``busy`` high.
4. Wait for ``locked``. If ``cal_fail`` rises instead, read ``STATUS``. With ``timeout`` set, the modulator never answered a request, for example because ``fb_clk`` did not run. Otherwise the band search or the lock wait after it failed (see Logic, section Normal operation).

Retune
~~~~~~

Write the new N to ``TARGET``. If the table entry of that N is valid, the logic takes its stored band and trim code, holds vctrl mid-window for ``BAND_SETTLE`` cycles, sets the divider to N and waits for lock. If it is not valid, the logic searches the bands first and stores the result. The table keeps every N's band and trim code across retunes. A lock wait that times out or a loss of lock clears the entry of the N in use and searches again, which is how the loop follows a ring that temperature has moved out of its stored band.

In the model with the logic, every change from one N to another, band search included, locks within the time that the relock row below gives for each corner.

Band search
~~~~~~~~~~~

A band search runs on every retune to an N without a valid entry, and when you write ``COMMAND`` bit 0. The modulator holds the divider at a mean of N + 1/4 while the pump presets vctrl mid-window, and the logic counts ``fb_clk`` cycles over 64 reference cycles in each trial band. Three binary steps and one count of the neighbouring band take four counts in all, and the band whose count lies nearer 64 is kept. At band 0 or 7 the logic counts again with vctrl at the window's edge, and raises ``cal_fail`` only if the target still lies outside.

Self-test
~~~~~~~~~

The self-test reads the loop's jitter transfer at one tone. Set the registers as in the table below, write the tone to ``TONE_STEP`` and write ``COMMAND`` bit 1 while the loop is locked and not busy. The logic ramps the mean divide ratio to N + 1/2, finds the tone amplitude A* at which the gated late count crosses ``COUNT_THRESHOLD``, ramps back and returns to lock. Read A* x 8192 from ``RESULT`` when ``busy`` falls.

The self-test driver (see Loop model, section Self-test driver) takes readings at five tones, fits the loop's full form to them and reports the -3 dB bandwidth and peaking of H.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Register
     - Value for the driver's readings and the trim
   * - ``WINDOW``
     - 512
   * - ``SETTLE``
     - 48
   * - ``TEST_SETTLE``
     - 512
   * - ``COUNT_THRESHOLD``
     - 64
   * - ``AMPLITUDE_BITS``
     - 26 (10 bits, gate of 1/32 VCO cycle)
   * - ``TONE_STEP``
     - 512, 1024, 1536, 2816 and 5120 for the readings (1.95, 3.91, 5.86, 10.74 and 19.53 MHz), 512 (1.95 MHz) for the trim

Trim
~~~~

The trim sets the pump code of the N in use for a 10 MHz bandwidth. Write the target that the driver predicts from its fit to ``TRIM_TARGET``, set ``TONE_STEP`` to 512 (1.95 MHz) and write ``COMMAND`` bit 2 while the loop is locked and not busy. The logic searches the four code bits for the reading that equals the target, and stores the code in the table entry of N. A target beyond the code range raises ``cal_fail`` and keeps code 0 or 15. Trim each N once after start-up, N = 6 to 12.

Figures
-------

Every figure in the tables below comes from the whole CI run of commit {{COMMIT}} (``signoff run signoff/montile.toml``, every bench at tt_0v70_25c, ss_0v665_125c and ff_0v735_m40c), read from that run's ``report.json``, ``spec/values.csv`` and the run folders ``spec/BENCH/CORNER`` of each bench. The run ended in {{VERDICT}}.

Source says how a figure was made. Schematic means a pre-layout transistor simulation in ngspice. Model means the phase-domain model with block parameters that its bench measured on the schematic at the same corner, and model with the logic means the RTL run around that model. Estimate marks random jitter, which is an estimate from simulated sensitivities and ``.noise`` in every column. Run names the bench and, for the ``loop`` bench, which of its two runs made the figure, with the commit of the CI run.

A corner's column gives its figure. For the ``vco`` and ``reg`` benches, which run each corner at -40, 25 and 125 °C, it gives the worst of the three with its temperature. Margin is the distance from the worst figure to the limit in the row's unit, and in percent of the limit where that means something. A negative margin is a miss. The logic bench and the flow run once with no corner, so their figure stands in the first column.

Specification
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 12 11 13

   * - Row
     - Limit
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
     - Margin
     - Source
     - Run
{{SPEC}}

Block budgets
~~~~~~~~~~~~~

These rows hold the budgets that the specification's rows rest on.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 12 11 13

   * - Row
     - Limit
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
     - Margin
     - Source
     - Run
{{OWN}}

Lock on transistors
~~~~~~~~~~~~~~~~~~~

A whole acquisition on transistors would take well over 30 minutes of simulation a corner, so the ``loop`` bench locks the loop in two runs at N = 12 (3.0 GHz). The settling run starts from the IP's own preset, with the band that the model's search picks and vctrl held mid-window, and runs 400 reference cycles with the PFD, pump and filter on transistors and a behavioural oscillator and divider fitted to the bench's own block measurements at that corner. The transistor run puts every block on transistors, starts in lock with a phase step of at least 100 ps and runs 32 reference cycles. It shows the right count on every feedback cycle and a correction of the right sign, and the model's response to the same step is compared with it. The table gives each run's figures from the bench's log at each corner.

{{LOOP}}

The plots show the typical corner's settling run, its transistor run and the model's trajectory against the transistors'.

.. image:: plots/settling_tt.png
   :alt: Acquisition from the middle preset at the typical corner, settling run

.. image:: plots/lock_tt.png
   :alt: Phase step in lock at the typical corner, transistor run

.. image:: plots/model_tt.png
   :alt: Model against the transistor run at the typical corner

Random jitter by source
~~~~~~~~~~~~~~~~~~~~~~~

The random jitter at 3.0 GHz, integrated from 10 kHz to 125 MHz, is an estimate. The model puts each source through its own transfer of the loop that the logic trimmed at N = 12: the ring's noise from its impulse sensitivity and ``.noise`` at 20 points of its cycle, the regulator's and the pump's ``.noise``, the filter resistor and an assumed reference floor of -150 dBc/Hz (see Loop model, section Noise part). The kit's model cards set no noise parameters, so BSIM-CMG's defaults stand in every ``.noise`` run. ngspice has no periodic noise analysis, and no run compared the estimate with a measured phase noise. The figures come from the ``model`` bench's log at each corner.

{{JITTER}}

The plot gives the phase noise by source at {{NOISE_CORNER}}, the corner with the largest total, from the ``noise.json`` that the ``model`` bench left there. It is an estimate.

.. image:: plots/phase_noise_by_source.png
   :alt: Phase noise by source at the corner with the largest jitter, estimate

Planted faults
~~~~~~~~~~~~~~

Each planted fault is a patch that sign-off applies to a copy of the project, then reruns the row that must catch it.

{{FAULTS}}

Self-test curves
----------------

The plot shows the self-test at N0 = 6 and 12 at every corner, read at the band and trim code that the table below gives. Its upper panels give the logic's readings of A* at the five tones, with the readings that the driver's forward model predicts for its fitted loop and for the model's loop under test. Its lower panels give the fitted H against the model's H, with the -3 dB bandwidth of each. The model's loop runs at the mean divide N0 + 1/2 of the test, at the vctrl where the band runs there. The figures come from the model with the logic.

``scripts/datasheet.py`` reads each corner's ``campaign.json`` and ``parameters.json`` in the ``model`` bench's run folder, rebuilds the driver's fit from the loop gain, zero and tau_th/T_vco that the campaign stored, and refuses a fit whose rebuilt bandwidth differs from the stored one.

.. image:: plots/selftest_curves.png
   :alt: Self-test readings, fitted H and model H at N0 = 6 and 12 at every corner

The table gives the readings behind the plot, A* at each tone in MHz, with the fitted and the model's bandwidth in MHz and the reading's error.

{{READINGS}}

Trim codes across N
-------------------

The table gives the band that the search kept and the trim code that the logic found at each N, from the ``campaign.json`` of the same run's ``model`` bench, with the bandwidth that the model gives for that loop in MHz and the target that the driver wrote. Targets for N = 6 to 9 come from the fit at N0 = 6, and for N = 10 to 12 from the fit at N0 = 12. All of it comes from the model with the logic.

{{TRIM}}

Tuning curves
-------------

The plot gives the tuning curves of all eight bands at each corner, at the corner's own temperature, from the ``tuning.csv`` of the ``vco`` bench (schematic). The dashed lines mark the vctrl window and the dotted lines 1.5 and 3.2 GHz.

.. image:: plots/tuning_corners.png
   :alt: Tuning curves of the eight bands at each corner, schematic

Wire load
---------

Every local net of the regulator and the ring carries 0.30 fF of estimated wire, twice the 0.15 fF of the other blocks. The table comes from the page Wire load on the regulator and the ring at the same commit. It gives every figure and margin before and after the doubling, from the CI runs of commits c162506 (0.15 fF) and cd27da6 (0.30 fF), and marks a margin that moved by more than 10 % of its value. Both columns come from the schematic or the model, as the row's source above says.

{{WIRE_LOAD}}

Area
----

{{LOGIC_AREA}}

No analog block has a layout. The table gives each block's device count and an estimate of its device footprint from the schematic netlists of the same run. Each device is counted as a rectangle nfin + 2 fin pitches high and nf + 1 gate pitches wide, with the kit's 27 nm fin pitch and 54 nm gate pitch (the geometry of the page Writing montile schematics, section Junction areas). The two extra fins stand for the gap to the next device and the extra gate pitch for the diffusion break. The estimate leaves out wells, guard rings, wiring and every capacitor and resistor, so a layout will be larger by an amount that this page does not estimate.

The kit has no capacitor or resistor device, so the schematics use ideal elements scaled by the corner's spreads, and the table gives their nominal capacitance without an area. Wire loads are included.

{{AREA}}

{{FILTER}} These capacitors and the regulator's decoupling hold nearly all of the capacitance, so they will set most of the analog area in a layout.

What was not run
----------------

- No analog block has a layout, so there is no DRC, LVS or extraction, and no figure comes from an extracted netlist.
- The closed loop on transistors runs at N = 12 only, in the two runs above. Every other N, the relock, the self-test and the trim come from the model with the logic.
- Random jitter and phase noise are estimates from simulated sensitivities and ``.noise`` with BSIM-CMG's default noise parameters. The PFD's and the divider's own noise are left out.
- Power is a row at the typical corner only, and ``ibias`` comes from an ideal current source in every bench.
{{NOT_RUN}}

The run's open items, as the sign-off list of the same commit gives them:

{{PENDING}}
