nanoprint-id datasheet
======================

Physically unclonable identity macro, SKY130, 1.8 V
---------------------------------------------------

nanoprint-id gives a battery power-management chip a device-unique response for authenticating its pack and
signing its trim image. A challenge turns on one pBlock row and one nBlock row of a 16 x 8 array of
diode-connected cells, so each of the eight bitlines settles at a divider voltage set by the mismatch of its
own two blocks. Two 8:1 transmission-gate muxes bring bitlines k and k+1 to a static front end and a
StrongARM latch, and the seven adjacent pairs give a 7-bit response. At start-up a successive-approximation
controller trims the latch's offset with a sign bit and four binary weights of MIM units, with both muxes on
one bitline, so the response follows the bitlines and not the comparator.

- 256 challenges of 7 bits, one bit every two clock cycles at 10 MHz
- calibration in 38 clock cycles (3.8 us) after enable
- 52 uA from 1.8 V while evaluating, analog part
- one supply of 1.62 to 1.98 V, -20 to 85 C
- drawn core (muxes, front end, latch, trim) of 119.4 x 148.5 um

Every figure below names the run that made it and whether it comes from the model, the schematic or the
extracted layout. Unless a row says otherwise, the run is the ``.ci/run`` of 2026-12-25 on a clean clone of
commit 963b514 on an 8-core machine, with an empty HOME; the controller, the screened reads and the rows they
add come from the one on commit b9801b1. The fit and noise benches judge no row and were run by
``make datasheet`` with ``signoff sim`` in the clone of commit 963b514, which also made the plots from its CI run. "Macro" means the
transistor macro with np_core extracted and the array, row drivers and the controller's output cells
schematic. "Extracted core" means np_core alone from its extracted layout. "Model" means np_model with the
committed model view of that corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V, one domain
   * - clk
     - in
     - 10 MHz from the chip; the comparator evaluates while clk is high
   * - rst_n
     - in
     - controller reset, active low
   * - en
     - in
     - changes after a rising edge; high starts and holds calibration
   * - eval
     - in
     - changes after a falling edge; high while a challenge is applied, low discharges the bitlines
   * - psel[15:0]
     - in
     - pBlock row select, active high, one-hot; changes after a falling edge
   * - nsel_n[15:0]
     - in
     - nBlock row select, active low, one-hot; changes after a falling edge
   * - pair[2:0]
     - in
     - changes after a rising edge; pair k (0 to 6) for a read, 7 keeps the last selection
   * - dout
     - out
     - 1 when BL[k] lies above BL[k+1] after the trimmed offset; held while clk is low
   * - ready
     - out
     - calibration is done
   * - sat
     - out
     - the search ended at full scale, so the offset may lie beyond the trim range
   * - trim[4:0]
     - out
     - sign and magnitude of the trim code
   * - margin[1:0]
     - in
     - changes after a rising edge with pair; 01 reads with the code moved M = 10 steps up, 10 down, 00 and
       11 plain
   * - clip
     - out
     - the moved code would have left -15 to 15 and was held at full scale; valid with the margin read's dout

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - Clock frequency (MHz)
     -
     - 10
     -
   * - Process corners judged
     - ss, high R and C, 1.62 V, -20 C
     - tt
     - ff, low R and C, 1.98 V, 85 C

Electrical characteristics
--------------------------

Limits are the specification's. Rows marked own are the design's own, from its plan. Worst is the worst
figure over every corner and seed that the row is run at.

.. list-table::
   :header-rows: 1
   :widths: 26 13 13 22 14 12

   * - Parameter
     - Limit
     - Worst
     - Where
     - From
     - Status
   * - Response bits wrong after calibration (difference above 5 mV)
     - 0
     - 0
     - every corner, 2 seeds
     - macro
     - met
   * - First response bits wrong after start-up
     - 0
     - 0
     - every corner, 2 seeds
     - macro
     - met
   * - Calibration time from enable
     - 8 us
     - 3.85 us
     - every corner
     - macro
     - met
   * - Bits differing from the same die at tt, 1.8 V, 27 C (200 bits)
     - 10 %
     - 2.5 %
     - ss_cold, 1.98 V, -20 C
     - macro
     - met
   * - The same, stretch
     - 5 %
     - 2.5 %
     - ss_cold, 1.98 V, -20 C
     - macro
     - met
   * - Drift of the 200 differences from the same die at 1.8 V, 27 C, same process (own)
     - 0.7 mV
     - 0.568 mV
     - ss_cold, 1.62 V, -20 C
     - macro
     - met
   * - Kept bits differing from the die's enrolment at its own process (own)
     - 0
     - 0
     - every corner and condition, 3 seeds
     - macro
     - met
   * - Share of bits kept by the enrolment (own)
     - at least 80 %
     - 54.5 %
     - ss_cold, 3 seeds
     - macro
     - unmet
   * - Margin reads that disagree with the settled difference less the flip point's move (own)
     - 0
     - 0
     - every corner, 2 seeds
     - macro
     - met
   * - Bitline difference settling, 150 ns after the challenge
     - 1 mV
     - 0.21 mV
     - ss_cold, 2 seeds
     - macro
     - met
   * - Residual offset after trim, worst of 40 seeds
     - 2 mV
     - 0.79 mV
     - ss_cold
     - extracted core
     - met
   * - Offset before trim, worst of 40 seeds
     - reported
     - 5.11 mV
     - ss_cold
     - extracted core
     - reported
   * - Trim step, mean over the codes (own)
     - 1.0 mV
     - 0.90 mV
     - ss_cold, 40 seeds
     - extracted core
     - met
   * - Smallest single trim step (own)
     - 0.6 mV
     - 0.558 mV
     - ff_hot, 40 seeds
     - extracted core
     - unmet
   * - Largest single trim step (own)
     - 1.0 mV
     - 1.0025 mV
     - ss_cold, 40 seeds
     - extracted core
     - unmet
   * - Latch decision time at 0.1 mV (own)
     - 25 ns
     - 14.4 ns
     - ss_cold, 40 seeds
     - extracted core
     - met
   * - Shift of the flip point with the previous decision (own)
     - 0.1 mV
     - 0.09 mV
     - ss_cold, 40 seeds
     - extracted core
     - met
   * - Shift of the flip point after a pair change from bitlines at their real levels (own)
     - 0.1 mV
     - 0.05 mV
     - ss_cold, 40 seeds
     - extracted core
     - met
   * - Difference the latch compares at a read after a pair change, from its settled value (own)
     - 0.1 mV
     - 0.0105 mV
     - ss_cold, 2 seeds
     - macro
     - met
   * - Trim range less 1.5 times the raw offset (own)
     - at least 0 mV
     - 2.64 mV
     - ff_hot, 40 seeds
     - extracted core
     - met
   * - Supply current while evaluating
     - 100 uA
     - 52.1 uA
     - tt
     - macro
     - met
   * - Supply current powered down, 85 C, stretch
     - 100 nA
     - 136 nA
     - ff_hot
     - macro
     - unmet
   * - Uniformity, mean share of ones
     - 45 to 55 %
     - 49.9 %
     - every corner, 64 instances
     - model
     - met
   * - Uniqueness, mean Hamming distance
     - 45 to 55 %
     - 49.9 %
     - every corner, 64 instances
     - model
     - met
   * - Model against transistors, adjacent difference, four conditions a corner
     - 1.5 mV
     - 0.37 mV
     - ss_cold, 1.62 V, -20 C, 2 seeds
     - model and macro
     - met

The macro figures count only the analog part. The controller's own current comes from the OpenROAD flow's
power report of the routed block with the kit's tt Liberty at 100 C, the nearest above 85 C, at 10 MHz with
the flow's default switching activity. It is an estimate and is not simulated with the macro.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Supply current, estimate
     - Analog (macro)
     - Controller (flow)
     - Sum
   * - Evaluating, tt
     - 52.1 uA
     - 19.9 uA switching, 0.22 uA leakage
     - 72.2 uA
   * - Powered down, 85 C
     - 136 nA (ff_hot)
     - 221 nA leakage (tt, 100 C)
     - about 360 nA

The comparator's input noise is an estimate from .noise at the front end's bias, with the latch in reset and
both inputs on live bitlines, because ngspice has no periodic noise analysis and its devices are silent in a
transient. The output noise of the front end is integrated over 1 kHz to 10 GHz and referred to the input by
its low-frequency gain. The latch integrates for a few ns, so its bandwidth is wider than the front end's
13 to 41 MHz, and the whole band counts. The latch's own pair is off in reset and is not in the estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Input noise, rms, estimate
     - tt
     - ss_cold
     - ff_hot
   * - Muxes, front end and latch
     - 0.37 mV
     - 0.37 mV
     - 0.41 mV
   * - With the two bitlines
     - 0.48 mV
     - 0.46 mV
     - 0.52 mV
   * - Front end gain
     - 2.06
     - 1.72
     - 2.24

Both are above the plan's budget of 0.3 mV, and the bitlines' share is mostly the flicker noise of the cell's
diodes. At the model's difference sigma of 13.5 mV, about 6 % of the bits lie within 1 mV of their flip point.
The stable bench runs the same .noise estimate on its own core deck at each condition and at the reference
(0.42 to 0.59 mV), and from each bit's margin at both ends gives the mean probability that a read at the
condition differs from the reference read: 1.4 to 2.6 % against typical and 1.3 to 3.0 % against the same
process at 1.8 V, 27 C, over the corners, ends and three seeds. These are estimates, beside the noiseless
figures of the rows.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Source
   * - Clock period
     - 100 ns
     - design
   * - eval high to the first falling edge counted by calibration
     - 3 falling edges
     - np_ctrl
   * - en captured to ready, eval already high
     - 38 falling edges (3.8 us)
     - np_ctrl; macro 3.85 us
   * - pair set after R(n), muxes move at F(n), evaluations from R(n+1) and R(n+2), dout taken at F(n+2)
     - one bit every two cycles
     - host, settle_pairs bench
   * - First decision after a new challenge
     - R(2), about 145 ns after eval rises
     - design
   * - Latch decision after the rising edge, 0.1 mV past the flip point
     - 14.5 ns worst
     - extracted core, ss_cold
   * - Controller slack after routing, 5 % derate, slow / fast Liberty
     - 0.828 ns / 0.212 ns
     - flow

A read after a pair change waits one evaluation. Both muxes move at the falling edge, and the bitlines and
the front end's output then settle with time constants of 15 to 20 ns at ss_cold. At the next rising edge,
48 ns later, the difference the latch compares was still up to 2.7 mV from its settled value (referred to the
input, settle_pairs bench, extracted core, ss_cold, seeds 1 and 2, the CI run), and at the
second one it is under 0.01 mV. A response of seven bits therefore takes 14 cycles (1.4 us) in place of 7, and
at 52 uA from 1.8 V each bit costs about 19 pJ of the analog part in place of 9 pJ.

Controller
----------

np_ctrl is the only logic. It passes its self-checking bench around np_model with no failed check over 34
cases, 10 of them margin reads (up, down, clip at both ends, a request during calibration, restarts and
reset), and its reset test leaves no output bit unknown. Through the kit's stock OpenROAD flow for sky130hd it
routes with no violation in 291 cells on a die of 83.4 x 83.4 um, with a worst slack of 0.828 ns at the slow
Liberty (ss, 1.60 V, -40 C) and 0.212 ns at the fast one (ff, 1.95 V, -40 C), both hold paths and both with a
5 % derate.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Size
     - Source
   * - np_core (muxes, front end, latch, trim)
     - 119.4 x 148.5 um
     - drawn, ``make layout``
   * - np_ctrl
     - 83.4 x 83.4 um die
     - flow
   * - Array and row drivers
     - not drawn
     -

.. image:: np_core_layout.png
   :alt: layout of np_core
   :width: 60%

Typical characteristics
-----------------------

.. image:: differences.png
   :alt: distribution of adjacent bitline differences of 64 model instances

The adjacent differences of 64 model instances over every challenge have a sigma of 13.5 mV, and 29 % of them
lie under 5 mV (model, tt, 1.8 V, 27 C, stats bench).

.. image:: flips.png
   :alt: share of bits flipping against supply and temperature

The bars are the transistor macro's flip share at each supply and temperature, the worst of three seeds at
each corner, with its mean as a dot, and the crosses the mean of the stable bench's noise estimate. The
diamonds are the model's mean on the same three seeds: the stable bench reads each sample's array and core draws
and runs the model beside the transistors. On the 36 runs of the CI run the model's bitlines alone change sign
on the same share of the 200 bits as the transistors' in 29 runs and within 0.5 % in the rest, and its drift of
the differences is within 0.09 mV of theirs (0.657 against 0.568 mV at ss_cold, 1.62 V, -20 C on seed 1). With
the comparator, whose model keeps one trim table over supply and temperature, the model's full figure is within
1.5 % of the transistors' (0 to 2.5 % against 0 to 2.5 %).

.. image:: trim_transfer.png
   :alt: flip point against trim code at three corners

The flip point against the trim code at each corner, on the extracted core with the mismatch off (fit bench).
The step is smallest at ff_hot and largest at ss_cold. Over 40 seeds that spread takes the single steps past
both ends of their window, which is why the single-step rows are unmet.

The cell
--------

np_cell holds a pBlock diode of 1.68 x 0.2 um and an nBlock diode of 0.42 x 0.5 um, chosen on the cell drift
table (`make drift`, 100 cells a pair with the kit's mismatch on, seed 1, schematic cell) as the pair with the
least drift against tt per difference sigma among those with at most 0.7 mV of drift and 0.35 uA at ss_cold.
A pfet of 0.15 um moves with the process corner and one of 0.25 um carries too little current at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Cell figure
     - tt
     - ss
     - ff
   * - Difference sigma at 1.8 V, 27 C (drift table)
     - 12.2 mV
     - 12.3 mV
     - 12.2 mV
   * - Drift of a difference against the same process, worst end (drift table)
     - 0.36 mV
     - 0.47 mV
     - 0.44 mV
   * - Drift against tt at 1.8 V, 27 C, worst end (drift table)
     - 0.36 mV
     - 0.54 mV
     - 0.67 mV
   * - pBlock and nBlock weights dVbl/dVt at 1.8 V, 27 C (weight table)
     - -0.449, 0.529
     - -0.457, 0.523
     - -0.436, 0.537
   * - The same at 1.62 V, -20 C
     - -0.446, 0.534
     - -0.439, 0.543
     - -0.444, 0.532
   * - Bitline current at 1.8 V, 27 C (weight table)
     - 4.37 uA
     - 3.00 uA
     - 6.18 uA
   * - The same at 1.62 V, -20 C
     - 0.77 uA
     - 0.39 uA
     - 1.44 uA

The pBlock's weight stays within 0.023 of its value at tt, 1.8 V, 27 C at every process and end, against 0.061
for the earlier cell of 0.42 x 0.15 um and 0.42 x 0.35 um, whose drift against tt reached 3.5 mV. The difference sigma is under the plan's 20 mV, and the stable bench's 200 bits measure a drift of up
to 0.568 mV at ss_cold, 1.62 V, -20 C (the CI run).

Behavioural model
-----------------

model/np_model.sv is a real-number SystemVerilog model. Each pBlock and nBlock carries the kit's draws of its
diode and its switch, since the kit's models that signoff loads draw one delvto a transistor. At each supply
and temperature a map turns the two draws into the block's threshold, current-factor and series-resistance
shifts. The map is fitted on one np_cell swept with the mismatch off while its four transistors' delvto move over
a grid of 4 sigma either way, so no parameter comes from the sample that the model is judged on. Each bitline
is solved by bisection of the current that its two blocks share, and the comparator gives a bit from its
offset and trim table.

The maps and block curves at 1.8 V, 27 C and at the four ends of the ranges, the extracted core's flip point at
every trim code, and the offset weight of each front-end and latch device pair make the model's view of a
corner. The fit bench makes it once, with the mismatch off, and it is committed with the design
(tables/model, `make model-views`). The weights are measured on the extracted core by moving one side's fingers
of a pair 5 mV (the loads 1 %) either way.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Offset weight (model view)
     - tt
     - ss_cold
     - ff_hot
   * - Front-end pair, mV a mV
     - 1.002
     - 1.000
     - 1.006
   * - Latch pair
     - 0.495
     - 0.587
     - 0.469
   * - Cross-coupled nfets
     - 0.096
     - 0.122
     - 0.088
   * - Front-end loads, mV a unit of relative difference
     - 100.6
     - 105.6
     - 100.9
   * - Systematic offset of the drawn core
     - 0.234 mV
     - 0.266 mV
     - 0.234 mV

The agreement bench reads each array transistor's draw from its sample and judges the corner's view at the
corner's own condition, at 1.62 V, -20 C, 1.98 V, 85 C and 1.8 V, 27 C with the same draws. The statistics and
reliability benches draw each instance's transistors from the kit's formula with fixed seeds, and its
comparator from every front-end and latch device's formula with the view's weights. On a drawn sample the same
weights take the core's own draws: the offset bench prints the model's offset before trim beside the measured
one on each seed. One trim table and one set of weights, those of the corner's own condition, serve every supply
and temperature, so the model's trimmed offset does not move with them as the transistors' does.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Offset before trim, model against the offset bench, 40 seeds
     - tt
     - ss_cold
     - ff_hot
   * - Sigma of the measured offset
     - 2.00 mV
     - 2.07 mV
     - 2.00 mV
   * - Rms error of the model
     - 0.081 mV
     - 0.083 mV
     - 0.055 mV
   * - Largest error
     - 0.248 mV
     - 0.248 mV
     - 0.142 mV

The errors come from the CI run, extracted core. The model leaves out the trim arrays' base units and takes each
weight as linear, which accounts for errors of this size.

Screened reads
--------------

The calibrated comparator can tell how far a bit lies from its flip point. A read with margin 01 moves the trim
code M = 10 steps up for that read, and margin 10 moves it down, so the flip point moves by about M steps. A die
enrols once, at its own process, 1.8 V and 27 C, and the host keeps helper data:

1. Calibrate (en high until ready).
2. For each challenge, read every pair plain, then with margin 01, then with margin 10, keeping clip with each
   margin read.
3. Keep bit k where the read toward the other sign agrees with the plain read and did not clip: the 01 read for
   a 1, the 10 read for a 0. The 7 mask bits of each challenge go into the host's non-volatile memory.
4. At use, read plain (or take a majority of reads) and drop the masked bits.

The margin is budgeted in millivolts: one step of residual move between two trims (1.0 mV), 3 sigma of a kept
bit's drift at the cell drift row's 0.7 mV, and 4 sigma of the use-time read's noise at 0.52 mV, 5.18 mV in
all. M comes from the smallest single step, 0.558 mV, and np_ctrl's parameter follows nanoprint/margin.py. At
a step of 1.0 mV and the cell's difference sigma of 12.2 mV the budget masks about 59 % of the bits, where the
plan's 20 mV would have masked about 38 %.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Screened reads
     - tt
     - ss_cold
     - ff_hot
   * - Margin up and down, mV (stable bench, transistors)
     - 6.7 to 7.9
     - 7.5 to 8.9
     - 5.8 to 6.8
   * - Share kept, three seeds (stable bench, transistors)
     - 59.0 to 61.5 %
     - 54.5 to 57.5 %
     - 63.5 to 68.0 %
   * - Kept bits that differ, 12 runs a corner (stable bench)
     - 0
     - 0
     - 0
   * - Margin reads that disagree with the settled difference, 2 seeds (macro bench)
     - 0 of 21 judged pairs
     - 0 of 22
     - 0 of 20
   * - Share kept, 64 instances, every challenge (model)
     - 57.6 %
     - 53.1 %
     - 61.2 %
   * - Dies whose code plus M passes full scale, of 10,000 (model)
     - 2.4 %
     - 1.5 %
     - 4.0 %

The transistor figures come from the CI run on commit b9801b1. The share kept misses the own row's 80 %, and the pending list
holds it with its three attempts (design failures notes, Screened reads: the share kept).

Reliability (model)
-------------------

The reliability bench runs 64 model instances over all 256 challenges (114,688 bits) at 1.8 V, 27 C and at
the four ends of the ranges, and 10,000 comparators through the search alone. A bit's noiseless value at
1.8 V, 27 C is its enrolled value, and a screened read keeps it as the enrolment above does, from noiseless
margin reads. A read at a condition errs with probability Phi(-m / sigma), where m is the bit's margin toward
its enrolled value and sigma the .noise estimate of np_core at that condition (0.42 to 0.58 mV). A majority of 5
reads errs where 3 or more do. These are model figures with an estimated noise, from `signoff sim` of the
reliability bench (`make reliability`) on commit 585a4d9.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bit error rate against the enrolled value
     - tt
     - ss_cold
     - ff_hot
   * - One read at 1.8 V, 27 C
     - 1.15 %
     - 1.17 %
     - 1.15 %
   * - Majority of 5 reads at 1.8 V, 27 C
     - 0.62 %
     - 0.63 %
     - 0.61 %
   * - One read, worst end of the ranges
     - 1.53 % (1.62 V, 85 C)
     - 1.57 % (1.62 V, -20 C)
     - 1.53 % (1.98 V, 85 C)
   * - Majority of 5 reads, worst end
     - 1.06 % (1.98 V, 85 C)
     - 1.27 % (1.62 V, -20 C)
     - 1.11 % (1.98 V, 85 C)
   * - Screened, one read, worst condition
     - 2e-35
     - 5e-39
     - 7e-30
   * - Searches ending at full scale, of 10,000
     - 0
     - 0
     - 0

A plain read errs about once in a hundred bits, and a majority of reads gains less than a factor of 2, because
the bits that err lie within a noise sigma or a drift of their flip point, where every read is close to a coin
toss. Screening removes exactly those bits. The screened rates are far under the aim of 1e-6 and only say that
no kept bit comes near its flip point in the model: the Gaussian tail of the noise estimate sets them, and
effects the model leaves out (the trimmed offset's move with supply and temperature, noise beyond its
estimate, ageing) would set a real rate. With M = 6 the model keeps 70 to 76 % at a screened rate of at most
2e-13 (the same bench on a trial copy with M = 6). The comparator's raw offset has a sigma of 2.02 to 2.12 mV
against a trim range of about 11 mV, so no search of 10,000 ends at full scale.

Known limitations
-----------------

- The single trim steps span 0.558 to 1.0025 mV over the corners and 40 seeds, against a window of 0.6 to
  1.0 mV, so the smallest step at ff_hot and the largest on one seed at ss_cold miss. The mean step and the
  residual offset are met.
- The difference sigma is 12 to 13.5 mV, under the plan's 20 mV, since the cell's diodes were sized for drift.
- A read takes two clock cycles a bit, because the first evaluation after a pair change is not settled at
  ss_cold.
- The powered-down current exceeds the 100 nA stretch row at ff_hot, before the controller's leakage.
- The comparator's noise estimate is above the plan's 0.3 mV budget, and a plain read errs about once in a
  hundred bits (model with the noise estimate). Screened reads keep 53 to 61 % of the bits (model), under
  the own row's 80 %, because the margin budget is large against the difference sigma.
- The model's comparator keeps one trim table and one set of offset weights over supply and temperature.
- Multi-row challenges are not supported.
