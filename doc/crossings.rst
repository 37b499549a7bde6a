Crossings of the ranges
=======================

Before the corners count as closed, each block's shortest bench was run once at the crossings that the
specification's ranges allow. `make crossings` runs `signoff run` on crossings/nanoprint_crossings.toml,
which stays outside signoff/ so that CI does not run it. The figures below come from one run of
2026-12-24 on commit 4670596 (np_core extracted from its layout, the rest schematic), seeds 1
and 2 where a row uses mismatch. It took 24 minutes on 8 cores while another run shared the machine.
The offset figures come from the offset bench as it was then: each read was a transient of two clock periods
from a settled reset, and a forced decision's 2 mV input stood through the reset phase, so the memory figures of
the slow crossings hold the settling of that step (doc/failures.rst). The crossings were not run again after
the bench changed to one transient with the clock running.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_low_hot
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_low_cold
     - ff
     - 1.62 V
     - -20 C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

The last two set the passives against the transistors.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_low_hot
     - ff_low_cold
     - ss_rc_low
     - ff_rc_high
   * - macro wrong bits, both seeds
     - 0
     - 0
     - 0
     - 0
     - 0
   * - calibration time (us)
     - 3.85
     - 3.85
     - 3.85
     - 3.85
     - 3.85
   * - settling error (mV)
     - 0.17
     - 0.006
     - 0.010
     - 0.16
     - 0.005
   * - bitline current (uA)
     - 0.53 to 0.59
     - 6.2 to 6.3
     - 2.9 to 3.0
     - 0.53 to 0.59
     - 14.5 to 14.8
   * - offset after trim (mV)
     - 0.45 to 0.48
     - 0.14 to 0.45
     - 0.39 to 0.52
     - 0.20 to 0.39
     - 0.30 to 0.33
   * - mean trim step (mV)
     - 0.75 to 0.84
     - 0.64 to 0.70
     - 0.57 to 0.64
     - 0.56 to 0.63
     - 0.84 to 0.91
   * - single steps (mV)
     - 0.67 to 0.97
     - 0.62 to 0.78
     - 0.55 to 0.68
     - 0.53 to 0.68
     - 0.76 to 1.01
   * - decision time (ns)
     - 13.7
     - 8.0
     - 6.9
     - 11.8
     - 6.3
   * - undecided reads
     - 0
     - 0
     - 0
     - 0
     - 0
   * - memory (mV)
     - 0.084
     - 0.009
     - 0.009
     - 0.084
     - 0.009
   * - supply current evaluating (uA)
     - 18.9
     - 65.0
     - 38.0
     - 19.1
     - 136.6
   * - supply current powered down (nA)
     - 0.71
     - 66.9
     - 0.98
     - 0.71
     - 129.1

What the crossings show
-----------------------

- Every block kept working. The macro gave no wrong bit, calibration took its designed 38 cycles, and no
  read was left undecided at any crossing.
- The trim step leaves its 0.6 to 1.0 mV window at three crossings: single steps of 0.53 mV at ss_rc_low and
  0.55 mV at ff_low_cold, and 1.01 mV at ff_rc_high. The step follows the front end's gain, which falls with
  the supply, and the MIM units' share of the node, which follows the cap corner. This is the cause of the
  two step rows already on signoff/pending, and the crossings add no new one. The offset after trim stays
  under 0.52 mV everywhere, well inside its 2 mV limit.
- The supply current while evaluating reaches 136.6 uA at ff_rc_high, against the power row's 100 uA that
  the specification sets at the typical corner only. The array draws most of it (8 bitlines at 14.5 to 14.8
  uA). It is recorded here and not kept as a row.
- The powered-down current stays under the 100 nA stretch figure at every crossing except ff_rc_high
  (129 nA), the same as ff_hot.
