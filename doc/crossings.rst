Crossings
=========

The locked corners hold slow and fast process at one supply and temperature each. The
crossings below are the other ends of the specification's ranges that a block can meet: fast
and hot at both supplies, slow and cold at the high supply, typical and hot at the low supply,
and the passives against the transistors (slow transistors with low resistance and
capacitance, fast ones with high). Each block's shortest bench was run once at each of them,
outside CI, on the extracted mirror and DAC (fingers merged) and the other cells' schematics.

The crossings are corners of crossings/crossings.toml, which includes the models
configuration and adds them:

================ ======= ====== ===== ===============
Crossing         Process Supply Temp. Resistors, caps
================ ======= ====== ===== ===============
ff_hot_1v6       ff      1.6 V  85 C  low
ff_hot_1v98      ff      1.98 V 85 C  low
ss_cold_1v98     ss      1.98 V -40 C high
tt_hot_1v6       tt      1.6 V  85 C  typical
ss_passives_low  ss      1.6 V  -40 C low
ff_passives_high ff      1.98 V -40 C high
================ ======= ====== ===== ===============

Each figure comes from ``signoff sim crossings/crossings.toml BENCH --corner CROSSING
--samples 0``, and ``make crossings`` runs them all (its logs go to build/crossings). The
supply and temperature crossings could also be run as ``signoff sim signoff/luano.toml BENCH
--corner ff_cold --at vdd=1.6 --at temp=85``, but ``--at`` cannot set the passives, so the
configuration is used for every crossing.

Results
-------

Every row holds at every crossing. The stretch row (600 ohm when slow and cold) is met at both
slow and cold crossings.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 15 15

   * - Row (bench), limit
     - ff_hot_1v6
     - ff_hot_1v98
     - ss_cold_1v98
     - tt_hot_1v6
     - ss_passives_low
     - ff_passives_high
   * - mirror gain error (mirror), at most 1%
     - 0.177
     - 0.229
     - 0.299
     - 0.141
     - 0.196
     - 0.248
   * - DAC step (dnl), 6.387 to 6.516 uA
     - 6.4216
     - 6.4242
     - 6.4529
     - 6.4346
     - 6.4502
     - 6.4206
   * - DAC full scale (dnl), 217.8 to 222.2 uA
     - 219.06
     - 219.15
     - 220.10
     - 219.49
     - 220.01
     - 219.03
   * - negative resistance, code 16 (negres), at least 300 ohm
     - 488.2
     - 489.1
     - 603.7
     - 486.4
     - 601.9
     - 608.7
   * - loop phase margin (loop), at least 45 deg
     - 66.4
     - 66.4
     - 71.1
     - 66.6
     - 68.6
     - 69.8
   * - start-up (startup), at most 100 us
     - 6.2
     - 6.1
     - 8.9
     - 7.9
     - 6.6
     - 9.2
   * - amplitude (df), 0.3 to 1.1 V
     - 0.610
     - 0.611
     - 0.661
     - 0.619
     - 0.653
     - 0.649
   * - drive level (df), at most 100 uW
     - 37.5
     - 37.8
     - 44.0
     - 38.7
     - 42.9
     - 42.3
   * - duty cycle (df), 45 to 55%
     - 50.3
     - 50.55
     - 50.15
     - 50.6
     - 49.7
     - 49.6
   * - flag rise (flag), at most 200 mV
     - 135.2
     - 137.4
     - 173.2
     - 157.6
     - 131.1
     - 175.3
   * - flag fall (flag), at least 100 mV
     - 110.1
     - 112.3
     - 146.5
     - 128.8
     - 106.1
     - 152.4

The flag rows above are from the detector as repaired for mismatch (see the design notes),
run again at each crossing with the same command. Before the repair the rise reached 197.4 mV
with fast transistors and high resistance and the fall 108.4 mV with slow transistors and low
resistance. The wider offset resistor and the chain current from copies of the VBN diode took
most of the resistor and process terms out of the offset, and the AC ground on the followers'
bias took out the rise of REF with amplitude, so the spread over the crossings fell from 62 to
44 mV on the rise. The fall is now lowest with low resistance (106.1 mV), and the detector's
mismatch at the crossings is not run (see signoff/pending).

Model agreement at the crossings
--------------------------------

The model bench, which fits the model to block runs of its own corner, was run at three
crossings (``signoff sim crossings/crossings.toml model --corner CROSSING --samples 0``). The
model and the transistors gave the same lowest sustaining code for every crystal:

================ ========== ========== ========== ==========
Crossing         code_error 150 ohm    300 ohm    600 ohm
================ ========== ========== ========== ==========
ff_hot_1v6       0          2          7          24
ss_passives_low  0          1          5          16
ff_passives_high 0          1          5          16
================ ========== ========== ========== ==========

What the crossings found
------------------------

The first runs at the crossings found no block out of its rows, but two benches that could
not give a figure there, both mended in the bench:

* The flag bench found a false operating point at ff_hot_1v98, code 0 (XI at -0.43 V and XO at
  VDD, 1757 mV apart where the feedback resistor must hold them together), and source stepping
  failed outright at ss_cold_1v98. The bench now checks a trial operating point by gmin
  stepping (the reference on, XI within 10 mV of XO) and uses source stepping only where that
  trial is false.
* The df bench ran past its 20 minute limit at ss_cold_1v98 and ff_passives_high, in the
  simulator's fallback after source stepping failed, and then at the locked ss_cold corner
  once the cells were extracted. It now starts from a supply ramp, with the drive from 10 us,
  and needs no operating point at full supply.
