Design failures
===============

Each note gives what went wrong on the way, its cause and the fix now in the design.

Comparator offset that followed the last decision
-------------------------------------------------

The first comparator drove its SR latch straight from the StrongARM outputs. The offset measured with ideal
inputs moved by about 0.5 mV with the previous decision (schematic, an exploration deck of the comparator
alone run by hand and not kept). The latch loaded one output more than the other,
depending on the state it held. An inverter now sits on each output before a NOR latch, so both outputs see
the same load whatever dout holds.

Powered-down current of 60 uA
-----------------------------

The first powerdown bench run at tt read 60 uA (schematic, `signoff sim`). The operating point had put the SR latch halfway between its states,
where both branches conduct, and the transient started from there. Every bench that starts with the latch
idle now sets ``.ic v(dout)=0``, as after any earlier decision, and takes the current from the transient.

Parameter named after an ngspice function
-----------------------------------------

An exploration deck used a parameter ``ln`` for the nBlock length. ngspice read it as the natural logarithm
and the deck failed to parse. Parameters now use whole words.

Leakage of the pBlock switches
------------------------------

With the pBlock switch at L = 0.15 um, 128 off switches leak enough at 85 C to matter for the powered-down
current, because the short pfet has a low threshold and a soft subthreshold slope. The switch is now
W = 1 um, L = 0.5 um, where the threshold is near 0.9 V. The switch is in series with the diode, so its
longer channel costs only a small drop.

Double clock edges in the macro bench
-------------------------------------

In a `signoff sim` of the macro bench at tt (schematic), seed 2 raised ready after 38 falling edges
instead of 39. A trace of the controller showed two
falling edges at 3.402 us. The clock had crossed the adc_bridge's 2 mV band at one time point, so Icarus saw
1, x, 0, and a negedge process fires on both steps. The d_cosim wrapper now keeps clk at its last known
level while the bridge reports x. The other inputs pass unchanged, so an undecided dout still reaches the
controller as x. The product RTL is unchanged and is synthesized without the wrapper.

Trim search against a different bitline
---------------------------------------

The first offset bench tied bitlines 2 to 7 to column A. Column A then carried the drain capacitance of
twelve extra switches, and its response to kickback differed widely from column B's. The offset after trim
came out near 2.5 mV for one seed (schematic, the offset bench run by hand at tt with 4 um mux switches
while they were being compared). In the macro every bitline carries exactly two switches, one for each mux.
The bench now gives bitlines 0 and 1 a column each and lets a third column carry the rest.

Trim step above 1 mV with the column's source impedance
-------------------------------------------------------

With 18 base units the trim step was 0.81 mV against ideal inputs (schematic, the exploration deck above)
but 1.35 mV at tt for seed 1 when each input came from its own column (schematic, the offset bench run by
hand). The residual can reach one step and kickback into two unequal bitlines adds up to 1 mV, so a
step above 1 mV can break the 2 mV offset limit. The base was raised to 30 units, sized so the weak-inversion
estimate of the step stayed at 1 mV or below at every corner. The offset bench, run the same way, then read 1.00 mV at tt
for seed 1. Over 40 seeds in the CI run of 2026-12-23 (schematic) it read up to 1.10 mV at tt and 1.20 mV at
ff_hot, so the own row trim_step stayed on signoff/pending then. When the front end was added, the sizing
script derived the base again from the front end's gain, and it moved to the 27 units that np_trim holds now.
The later notes on the trim step give its figures with that base, and the own row trim_step is met.

Icarus versions
---------------

The d_cosim run loads the vvp file with the Icarus 13 runtime. A file compiled by the older Icarus 12 in
/usr/bin does not match it. The build takes iverilog from /usr/local/bin, and CI puts that folder first on
PATH.

Offset of a read far above the calibrated one
---------------------------------------------

The 40-seed offset run in the CI run of 2026-12-23 (schematic) left up to 7.3 mV after trim at tt and
17.8 mV at ss_cold, although the trim step is near 1 mV. During calibration both inputs sit on bitline 0, so the input pair's kickback is common to them.
In a read each input recovers through its own column, whose conductance differs with mismatch, and the
difference lands at the decision. The 40 um pair puts a large gate capacitance on each bitline. Two seeds at
tt with a 10 um pair gave 1.6 and 2.6 mV after trim instead of 4.6 and 4.7 mV (schematic, the offset bench
run by hand on the netlist with the pair narrowed). The pair size, the input
isolation and the calibration challenge were the next work. The waveforms then showed the cause: the 40 um
pair threw its inputs up by 450 mV at every reset, and at ss_cold the bitlines did not recover within the
phase. A static front end (np_preamp) now sits between the muxes and the latch, so the latch kicks into the
front end's outputs, the same two nodes in calibration and in a read. On the extracted core the offset after
trim reads 0.02 to 0.48 mV on seeds 1 and 2 at the three corners (`signoff sim` of the offset bench).

Latch still undecided at the end of the phase
--------------------------------------------

In four of 40 seeds at ff_hot, in a CI run of 2026-12-23 (schematic), the offset bench found neither latch output set at the end of the second
evaluation, with the input 1 mV past the trimmed offset, while the first evaluation had decided within a few
ns. The SR latch then holds the first result, so such a read repeats the previous bit. The bench first
stopped with no figure there. It now counts these reads (undecided) and prints no decision time for them.
In the last CI run of 2026-12-23 (schematic) the 40 ff_hot seeds left 102 reads undecided and the 40 ss_cold seeds 49, up to
34 in one run, so the step and range printed at ss_cold are not reliable. Most of it was the bench's 1 ns
time step (see the note on the time step below), and the rest went with the slow latch pair. With the front
end, the 20 x 1 um latch pair and the deck's reltol of 1e-5, no read was left undecided on seeds 1 and 2 at
any corner (extracted layout, `signoff sim`).

Flip point that moved with the time step
----------------------------------------

The offset bench ran its two-period transients with a 1 ns step and the default reltol. Seed 1 with the front
end and the trim set to sign 1 gave flip points of 0.24, 2.92 and 1.75 mV at magnitudes 0, 1 and 2 at
ss_cold, so one step read 2.7 mV and the next -1.2 mV. At ff_hot the same points read 2.67, 2.15 and
4.57 mV. A run at 0.1 ns and reltol 1e-5 gave 0.72, 1.58 and 2.53 mV at ff_hot (schematic, the offset deck
run by hand on one netlist at each step). Halving the step did not cure it at ff_hot, where 0.5 ns was still
0.9 mV off, because the differential signal on the integrating nodes is far below what the default reltol
resolves. The offset deck now sets reltol to 1e-5 with a 2 ns step, which stays within 0.05 mV of the 0.1 ns
run at ss_cold and ff_hot. It costs about 1.6 s a decision instead of 0.8 s. The step and range figures of
the earlier CI runs, and the undecided reads counted there, were taken at the old settings.

Front end that passed the latch's swing back to the bitlines
------------------------------------------------------------

The first front end had its lvt pair's drains straight on the output nodes. The latch pulls those nodes down
by about 0.45 V at every evaluation and throws them above vdd at every reset, and the pair's gate-drain
capacitance carried part of that to the bitlines. At ss_cold the front end's input difference moved by
0.2 to 0.7 mV during the decision, and the bitlines showed a blip at every rising edge in the macro bench
(schematic, an offset deck and `signoff sim` of the macro bench at ss_cold, run by hand). Cascodes with their
gates on vdd now sit on the pair's drains. The same deck then moves the input difference by under 0.01 mV.

First drawn core with long shared tracks
----------------------------------------

The first layout placed every device in rows and ran each net on long shared metal tracks. It passed DRC and
LVS, but the integrating nodes carried 61 fF of wiring each, bitline 7 coupled 11 fF to the clock, and the
couplings of intp, intn, fep and fen to the latch outputs and dout differed by up to 2 fF between the two
sides. On the extracted netlist the offset before trim read -4 to -15 mV, the trim step fell to 0.4 mV and
the offset after trim reached 3 to 10 mV (extracted layout, the offset deck run by hand on seeds 1 and 2 at
the three corners). The core was drawn again as one block mirrored about the comparator's axis, with the
trim arrays beside the latch and vss shields between the muxes and the comparator.

Trim weights that were not binary in the drawn core
---------------------------------------------------

With one switch per weight group, the bottom-plate nets of the drawn trim arrays carried 4.7 fF of wiring for
the single unit of weight 1 and 12.3 fF for the eight units of weight 8, with 2.8 fF between two groups. An
off unit is its MIM in series with that parasitic, so turning it on adds Cu squared over (Cu + Cb), and with
Cb per unit between 4.7 and 1.5 fF the weights lost their binary ratio. The transfer at tt stepped by 2.1 mV
at the 3-to-4 and 7-to-8 carries and by 0.4 to 0.8 mV elsewhere (extracted layout, seed 1, the offset deck
run by hand over every magnitude of one sign). A residual of up to one carry step could then break the 2 mV
offset limit. Every switched unit now has its own minimum switch under its plate, so each floating bottom
plate carries the same 1.23 fF, and the steps of one run stay within 0.60 to 0.97 mV over the three corners
(extracted layout, `signoff sim` of the offset bench on seeds 1 and 2).

Memory figure that measured the input's settling
------------------------------------------------

The first memory figure drove the first evaluation 20 mV past the flip point and read the shift of the next
flip point. At ss_cold it read 0.09 to 0.17 mV whatever the latch's size or the front end's gain
(schematic, `signoff sim` of the offset bench on three variants of the cells). It was the 20 mV step at the
front end's input settling with the bitline's 10 ns time constant, not the decision. The previous decision
is now forced 2 mV past the flip point, which leaves 0.005 to 0.09 mV. The 20 mV pair change is still
printed as memory_pair_change_mv, and it reads 0.6 to 0.7 mV at ss_cold on the extracted core.

The 2 mV step still settled into the figure at ss_cold: the CI run of 2026-12-24 read up to 0.29 mV there, with
17 of 40 seeds above the 0.1 mV of the own row decision_memory (extracted core). Waveforms of seed 1 at
ss_cold (extracted core, the offset deck run by hand with the front end's and the latch's nodes saved) showed
the bitline difference still 0.05 mV above the read's input at the next rising edge after a forced 1 and
0.02 mV below it after a forced 0. The step decays with a time constant of 12 to 14 ns there, and the reset
phase gives it 48 ns. The front end's output and the integrating nodes held no trace of the decision beyond
0.03 mV. The forcing input now goes back to the read's 25 ns after the rising edge, once the latch has
decided, so the step has 73 ns more to settle; the same seed then read 0.009 mV, at the bench's 0.02 mV
resolution (`signoff sim` of the offset bench on seeds 1 and 2 at ss_cold). The pair change still moves at
the falling edge, as in use, and is printed. The clean-clone CI run of 2026-12-24 on commit 6b732e1 read
at most 0.035 mV over 40 seeds at every corner (extracted core), and up to 1.44 mV for the pair change at
ss_cold.

Trim step window at the two ends of the corners (open)
------------------------------------------------------

The own rows hold every single step between 0.6 and 1.0 mV at every corner. Three attempts are recorded.

- The first cut (group switches, 30 base units, latch pair at the bitline) read a mean step of up to 1.10 mV
  at tt and 1.20 mV at ff_hot over 40 seeds (schematic, CI run of 2026-12-23).
- With the front end, 27 base units and one switch for each weight group, the drawn core read single
  steps of 0.37 to 0.82 mV at tt, because the weights were not binary (extracted layout, `signoff sim` on
  seeds 1 and 2).
- With one switch for each unit, the drawn core reads 0.66 to 0.82 mV at tt, 0.67 to 0.97 mV at ss_cold and
  0.60 to 0.73 mV at ff_hot (extracted layout, `signoff sim` on seeds 1 and 2).

In that run the step at ss_cold is about 1.35 times the one at ff_hot. Over 40 seeds in the clean-clone CI run
of 2026-12-24 on commit 6b732e1 it is about 1.25 times. The front end's gain follows the supply, because its
tail current follows vdd minus a diode drop. Its low-frequency gain is 1.72 at ss_cold and 2.21 at ff_hot
(noise bench, extracted core, signoff sim of 2026-12-24). The MIM units change by 1.7 times between the cap
corners while the drawn wiring on the node does not. Together with a spread of 5 to 8 %
between seeds this fills the 0.6 to 1.0 mV window, so seeds at both ends fall outside it. A bias that does
not follow the supply would flatten the gain, but it needs a self-biased reference with its own start-up
circuit, which is not built. Both rows stay on signoff/pending with their best figures.

The single steps were first read from flip points bisected to 0.05 mV, so they came in quanta of 0.047 mV
and the spread over seeds held up to 0.05 mV of the bisection (CI run of 2026-12-24 on commit 0e187d0). They
are now read to 0.02 mV. The clean-clone CI run of 2026-12-24 on commit cbeb4f1 then read 0.588 to 1.008 mV
over the corners and seeds (extracted core). It also shows a part of the spread that the corners do not
explain: the first step of a sign is about 1.2 times its last at every corner (0.78 against 0.66 mV on seed
1 at tt), because each unit turned on adds to the integrating node that the next unit divides. A trim that
moves units from one side to the other would keep the node's total constant, but it needs another code from
the controller, which is not built.

The clean-clone CI run of 2026-12-24 on commit 6b732e1, with ngspice's bypass in the deck, read the same two
ends, 0.588 mV at ff_hot and 1.008 mV at ss_cold.

The clean-clone CI run of 2026-12-24 on commit 3a0da2c, with whole columns in the three-column deck, the
controller's 7 votes in the search and the cross-coupled nfets at 2 x 0.5 um, reads 0.565 to 0.996 mV. The
largest step now fits at every corner, 0.996 mV at ss_cold. The smallest moved the other way, 0.565 mV at
ff_hot with 11 of 40 seeds under 0.6 mV, partly because the larger nfets load the integrating nodes
(section Raw offset beyond what the range could hold), so trim_step_smallest alone stays open.

The clean-clone CI run of 2026-12-25 on commit 6b304d3, with the step points read to 0.005 mV in place of
0.02 mV, reads 0.571 to 1.0025 mV. The largest step is over its limit again on one seed at ss_cold (1.0025 mV,
seed 33, the first step of sign 1), so both ends of the window stay open; that run read the smallest step under
0.6 mV on 15 of the 40 ff_hot seeds and on one tt seed (0.5996 mV).

Stable stretch row missed at ss_cold, 1.62 V, -20 C
---------------------------------------------------

The stretch row of the stable bench holds the flip share at 5 % or less. The clean-clone CI runs of
2026-12-24 on commits cbeb4f1 and 6b732e1 both read 6.5 and 5.5 % on seeds 1 and 2 at ss_cold, 1.62 V and
-20 C, and 5 % or less on seed 3 and at the other 33 conditions (transistors, np_core extracted); the run on commit ec79738,
before the trim bench ran the clock through one transient, read 5 % at worst. The bench's own split at that
condition, on the same run of commit 6b732e1, shows where the flips come from:

- the bitlines alone, against the same process at 1.8 V and 27 C, flip 3.0, 2.5 and 2.5 %;
- the bits against the same process, with its own trimmed residual, flip 5.0, 2.5 and 3.0 %;
- against the typical models they flip 6.5, 5.5 and 5.0 %, with the residual 0.06, 0.38 and 0.16 mV away from
  the typical one.

Most of the share is the array's: differences close to zero (the smallest of the three seeds are 0.06 to
0.18 mV) change sign with supply, temperature and process, and the comparator's residual moves by a fraction
of a millivolt on top; seed 2's moved by 0.38 mV, about half a trim step. How many differences lie within
that fraction of zero was not counted. A finer trim step would narrow that share but is held at 0.6 mV or
more by the own rows, and wider differences need larger array devices or a way to mark the unstable pairs,
which the plan does not have. The row stayed on signoff/pending with its figure.

The clean-clone CI run of 2026-12-24 on commit 3a0da2c reads 4.0 to 4.5 % there against typical, and at most
3.5 % at every other condition, so the stretch row is met and left the pending list. The bitlines alone
still flip 2.5 to 3.0 %, so what moved is the comparator's part. Its residual there sits 0.06 to 0.13 mV
from the same process's and 0.19 to 0.25 mV from the typical one. The run changed the search (7 votes), the
deck (whole columns) and the latch together, and the share of each was not split. The tt conditions come from a `signoff sim` of the stable bench on the
same code, because 9 of the CI run's 36 runs hit the bench's 10-minute limit (section CI time with the reads
as in use).

Offset bench too slow for CI, and reads that depended on what came before them
------------------------------------------------------------------------------

The CI run took 57 to 66 minutes against 30, and the 120 runs of the offset bench took half of its CPU time:
each read was a transient of its own, two clock periods from a settled reset, about 1.7 s. Two quicker forms of
a read were tried on seed 1 at tt (extracted core, the offset deck run by hand). A single evaluation from the
settled reset gave a mean step of 0.63 mV against 0.75 mV. A floating bottom plate of an off trim unit
follows its integrating node with about two thirds of its swing. In a clock that runs, it stays between
-0.35 and 0.85 V, clamped by its switch's drain junction near the end of each evaluation. From a settled
reset it starts at 0 V and clamps during the decision, so the off units weigh more and the step shrinks. A
read from a clock held high in the operating point started the plates 0.35 V too high, and moved the
full-scale flip points by 0.08 mV against 0.006 mV between a second and a third period.
The bench now runs one transient with the clock running: it pauses 2 ns after each falling edge, moves the
lines, and resumes, so each read is the next evaluation with the plates where the clock left them. On seed 1
at tt its flip point at code 0 came out the same as the two-period read's to 0.01 mV, and its mean step over
the whole range 0.754 mV against 0.753 mV (`signoff sim` of the offset bench). The three-column deck
also lumped each column's idle rows into one np_cell instance of that many. The bitlines agreed within
0.2 uV at 27 and 85 C with mismatch off, but ngspice had dropped the m= (note below), so that check could
not see the missing load. A run of the offset bench then takes about 50 s at tt and 67 s at ss_cold instead of 115 s.
Later changes took it to about 35 s at tt and 43 s at ss_cold: better first guesses for each flip point,
ngspice's bypass of unchanged devices (flip points within 0.012 mV), and kit buffers only on the selects that
move. The macro decks went from a 0.5 ns to a 2 ns largest step and took bypass too; seed 1 at tt gave the
same bits, code and calibration time in 137 s of CPU instead of 232 s.

The waveforms of that bench at ss_cold (seed 1, extracted core, the offset deck run by hand with the inputs,
the front end's outputs and the integrating nodes saved) showed one more trap. Moving mux B from bitline 0 to
bitline 1 after the search threw the input difference by 25 mV, and the first read after it was still 0.58 mV
off at its rising edge; a trim unit just turned off starts its next evaluation with its bottom plate at 0 V, as
above. A read right after a move of the code or of mux B now gets one evaluation with its own lines first,
which leaves 0.01 mV. The search still decides right after each code move, as the controller does. On seed 1
at ss_cold the offset after trim then read 0.61 mV where the first read after the move had given 0.02 mV.


Device shifts that the model could not read in weak inversion
-------------------------------------------------------------

The first model moved each block's curve by a threshold shift and scaled only the diode's specific current by
its current-factor shift, so the switch's drop stayed that of the nominal block. At ss_cold the bitlines sit
in weak inversion, where the diode's exponential makes a threshold shift and a current factor the same thing,
and the pBlock's switch carries 20 to 50 mV of the block's voltage. A device's two reads, 40 mV either side of
the nominal bitline, then differed in slope from the nominal curve through its own switch, and no current
factor could follow them (the agree bench at ss_cold, `signoff sim`, failed on its first device). The current
factor now scales the whole block's current, switch included, which is what a stronger or weaker block does.
The same runs gave an agreement of 0.13 mV at ss_cold and 0.027 mV at ff_hot.

The first fit of the block curves started from the window's mean slope. At ff_hot the pBlock's switch sets
most of the block's slope, the start came out at a slope factor of 12, and the fit was refused. It now starts
from the mean slope and from one held between 1 and 3, each with four specific currents across the window, and
keeps the best fit. Its largest error over the window is 0.05 mV at ff_hot, 0.1 mV at tt and 0.76 mV at
ss_cold (`signoff sim` of the fit and agree benches).

Model fault caught only as a refusal
------------------------------------

The planted fault that ties the nBlock diode's gate to its source leaves each nBlock with some 60 fA of leakage.
The first fit refused any block whose nominal bitline current lay outside 0.1 to 30 uA and any fit more than
1 mV off, so the statistics bench stopped with a message. signoff counts a bench that stops as no catch (the
`.ci/run` of 2026-12-24 on commit 8681f88 failed its faults check there). The fit now refuses only what the
model cannot hold: a sweep that does not converge, a fit that finds no finite parameters, and a current
outside the model's bisection range of 1e-21 A to 1 mA. How well the curves fit is printed, and the agreement row
judges the model. Each device is now read from its own drain current with every block of its kind on, rather
than from the bitline's current less the idle cells' leakage. Where its two reads fit no current factor, as
in deep weak inversion, it keeps its nominal factor with the threshold shift midway between them, and the
distance left is printed. A range that ended at 1 fA still refused ss_cold, where the faulty bitline current
is 16 aA, and signoff counts a row with one run that stops as no catch either (the `.ci/run` on commit
f0d10b6). With the range down to 1e-21 A the agreement bench reads 61 to 62 mV at tt, 56 to 64 mV at ss_cold
and 19 to 22 mV at ff_hot under the fault (`signoff sim` on a patched copy). The design's own agreement did
not move: 0.038, 0.13 and 0.027 mV at tt, ss_cold and ff_hot.

Read one evaluation after a pair change
---------------------------------------

Every read came at the first rising edge after both muxes moved, 48 ns later. The settle bench held the muxes
on pair 0 and the offset bench gave each read one evaluation of settling after a mux move, so no row saw what
a pair change leaves. The settle_pairs bench steps both muxes through the pairs as np_ctrl does, with the
clock running, and compares the difference the latch compares with the same pair held. At ss_cold on the
extracted core it read up to 2.5 mV after a pair step of 17.7 mV (seed 1) and 1.6 mV (seed 2), referred to
the front end's input, and 1.5 mV at the input itself (`signoff sim` of 2026-12-24). The error does not follow
the difference step alone. The charge that the front end's 20 um2 gates draw moves each bitline by its own
step, which each bitline recovers at its own conductance, and the front end's output pole adds its own tail.
The waveforms (pairs stepped against pairs held, seed 1) show the input within 0.3 mV and the output still
about 2 mV off at the first edge, both settled at the second. At tt and ff_hot the first edge already reads
0.012 and 0.022 mV, so only the slow corner's bitlines, at about 0.5 uA, need the wait.

A time constant small enough for the first edge would need about 2.5 times the bitline's conductance at
ss_cold, which is the cell's current, or a front-end pair of under half its gate area, whose offset the trim
range could no longer cover. So a read now holds its pair for two cycles and takes dout at the second falling
edge. The controller is unchanged, since the host decides when it reads. The same bench then reads 0.007 mV
at ss_cold, and the offset bench's pair change, now from an earlier pair whose bitlines sit at their real
levels, moves the flip point by 0.006 mV there (seeds 1 and 2). A response takes 14 cycles in place of 7.

The first form of the settle_pairs deck printed an error of 0 after lines that ngspice refused. ngspice has
no sum(), and linearize puts its vectors in a new plot, so tran1 held none of the stepped values. signoff
voided those runs because ngspice reported errors. The deck now works on whole vectors and names the plot
that linearize made.

Idle cells that ngspice dropped
-------------------------------

The three-column deck of the offset and stable benches lumped each column's 14 idle cells into one np_cell
instance with m=14. In the kit's compatibility mode (hsa) ngspice drops m= on a subcircuit of our own
without a word, so the instance drew one cell's current and capacitance, and every bitline of those decks was
about 12 fF light. The deck now instantiates whole np_column cells, each idle cell its own instance with its
own draws, and tests/test_decks.py fails when any deck that the project writes or keeps puts m= on an own
subcircuit. An offset run then takes about 1.8 times as long, because the deck holds 192 array devices in
place of 36.

Trim search on one evaluation a decision
----------------------------------------

The benches' search decided each bit on the first evaluation after a code move, where a unit just switched
off still weighs about 0.16 of a unit, while np_ctrl takes the majority of 7. Near a boundary the bench could
end on another code than the chip. The benches now run nanoprint/sar.py, which is np_ctrl's search step for
step, and tests/test_sar.py holds the two to the same code on 107 sequences of decisions in Icarus. A search
now takes 35 evaluations in place of 5.

With the votes, the whole columns and the pair-change reads, an offset run took about 2.2 min at ss_cold
against 43 s. A largest time step of 4 ns in place of 2 ns buys back about a quarter. On seeds 1 and 2 at
ss_cold every figure stayed within one 0.02 mV step of the run at 2 ns (`signoff sim` of 2026-12-24).

Packages refused by the system's Python
---------------------------------------

On a machine whose python3 is Debian's, pip refuses to install into it (externally managed environment),
and the set-up stopped there. The packages now go into an environment of the project's own in build/venv,
and make puts its bin first on PATH for every signoff run, so the benches' python3 is that environment's.
make setup, make test and make response passed with only the system directories on PATH and an empty HOME,
and so did .ci/run up to its test command (runs of 2026-12-24). Running its first form once on this machine
reinstalled python3 through apt, which removed a leftover python3-distutils package of the older release, so
.ci/run now installs python3-venv only where python3 lacks ensurepip.

Raw offset beyond what the range could hold
-------------------------------------------

The worst raw offset of 40 seeds was 9.82 mV at ss_cold on the extracted core, a sigma of 3 to 4 mV against
the plan's 2 mV, and 1.5 times it was more than the 11 to 13.4 mV range. The offset budget of
nanoprint/sizing.py counted the two input pairs alone. It now counts every device of the front end and the
latch, each with its sigma from the kit's law and a weight that refers it to the front end's input. Each weight
was measured once on the schematic core with mismatch off, by a source in series with the device's gate and
the flip point bisected to 0.01 mV. The latch's input pair weighs about 0.5, its cross-coupled nfets about 0.1
and its pfets under 0.01, because they turn on only after the decision. At 1 x 0.15 um the cross-coupled nfets
alone gave 2.2 mV at ss_cold, and the budget then came to 2.87 mV there, which fits the 9.82 mV measured.

One attempt: the cross-coupled nfets went to 2 x 0.5 um, the fastest of five measured sizes that keeps the
budget's sigma at ss_cold under 2 mV (9.8 ns against 7.5 ns to decide 0.1 mV past the flip point, schematic).
Over 40 seeds the worst raw offset is now 4.9 to 5.1 mV at the three corners, against 8.3 mV at ff_hot before
on the same bench, and the range less 1.5 times each seed's raw offset is at least 2.7 mV at ff_hot, where the
old core left three seeds below zero (`signoff sim` of the offset bench, extracted core, 2026-12-24). The latch
still weighs 0.43 to 0.50 of the front end in the budget, above the plan's third, because its input pair alone
is about a third. A larger latch pair would load the integrating nodes and shrink the trim step, so it was left.
The larger nfets add capacitance to the integrating nodes too, and the smallest single step at ff_hot moved
from 0.575 to 0.565 mV.

CI time with the reads as in use
--------------------------------

The clean-clone `.ci/run` of 2026-12-24 on commit 3a0da2c took 69 minutes and 439 CPU-minutes, against 27
minutes and 195 CPU-minutes on commit cf23295, and it failed. Another job of the same session held 4 of the 8
cores for its first 25 minutes. The two configurations run side by side, so 16 benches shared 8 cores at the
start, and 3 of the 120 offset runs and 9 of the 36 stable runs, all of the first to start, hit the benches'
10-minute limit. Alone an offset run takes 1.5 to 2 minutes and a stable run about 2. Both benches now have a
30-minute limit.

The time went to the reads as in use: whole columns in the three-column deck (1.8 times the time of an
evaluation), 35 evaluations for each trim search, the pair-change reads, and a macro read of two cycles a bit
(17 cycles a challenge in place of 10). The 4 ns largest step bought back about a quarter of the offset and
stable runs. A 4 ns step in the macro decks saved 12 % and moved one die's code by one step, so it was not
taken. The figures of those runs (transistors, extracted core) did not move with the step beyond one 0.02 mV
bisection step. No other saving was found that leaves the reads as the chip makes them, so CI now stands at
about twice the plan's 30 minutes.

A profile of one offset run (seed 1, tt, extracted core, the offset deck driven by hand on 2026-12-25) showed
where an evaluation's 0.85 s go. A period takes about 225 time points, 140 of them within 10 ns of the two
clock edges, where the latch regenerates and resets, and each point about 3.5 Newton iterations with a quarter
of the points rejected. The deck solves 2170 equations: each of the kit's fets brings five inner nodes
(rbodymod = 1), and the 45 idle cells of the three columns carry 180 of its 350 fets. With each column cut to
its one active cell and a 60 fF capacitor, for this measurement alone, an evaluation took 0.33 s. The idle
cells stay as instances (design review case 23), so the cost of an evaluation stays.

Three savings were tried against a reference of reltol 1e-6 and a 1 ns largest step, on the flip points of
codes 0, +1, +14 and +15 read to 0.004 mV (seed 2 at ss_cold and ff_hot, seed 1 at tt):

- trtol 20 in place of 7: 24 % fewer iterations, flip points up to 0.049 mV from the reference against
  0.021 mV with the present options, single steps within 0.007 mV against 0.005 mV.
- reltol 3e-5: the same gain, flip points up to 0.039 mV off and steps up to 0.012 mV.
- Fewer reads: each flip point's first stride sized to the spread of its guess's error and a power of two
  times the resolution, so one stride brackets it and bisection ends exactly on the resolution (a rounding
  error had cost one more read at strides of two resolutions); the full-scale point guessed as the bottom one
  mirrored about code 0, and the last step as 0.9 times the mean. An offset run went from 127 to 107
  evaluations and from about 115 to 75 s of CPU at ss_cold, and every figure of seeds 1 and 2 at ss_cold and
  ff_hot stayed within one bisection step (`signoff sim` of the offset bench).

The third was taken. The largest step of the CI run that followed (2026-12-25, commit 427ad0e) read 1.01 mV at
ss_cold, where the run on commit 3a0da2c had read 0.996 mV: a step is the difference of two flip points, each
known to half the 0.02 mV resolution, so its figure moved by a bisection step on another grid. The step points
are now read to 0.005 mV, and a run takes 115 to 124 evaluations (clean-clone CI run of 2026-12-25 on commit
6b304d3, 47 minutes 46 seconds and 365 CPU-minutes). There the largest step is 1.0025 mV on seed 33 at ss_cold,
over its limit, and it stands on the pending list. The first two savings were not taken: the largest single
step stands within a few thousandths of a millivolt of its limit at ss_cold, so a step error of 0.007 to
0.012 mV can decide that row, and neither brings CI near 30 minutes on its own. The same change of first stride in the stable bench's residual saved no measurable time and, at 0.05 mV
resolution, moved one bit of one condition, so it was not kept; the model's trim table, which the statistics
and fit benches read, now starts each code 0.2 mV from its guess in place of 0.3 mV.

Cell drift: the diode table
---------------------------

The bitlines alone flip 2 to 3 % at 1.62 V and -20 C because each diode's weight on its bitline (dVbl/dVt)
moves with supply and temperature: the inversion levels of the two diodes differ, and the pBlock pfet runs
further from weak inversion than the nBlock nfet. `make tables` now simulates one np_cell with mismatch off for
each of 42 pairs of diode sizes at tt, ss and ff, at 1.8 V 27 C and at the four ends of the ranges, with each
device's threshold moved 5 mV by a source at its gate (tables/diodes.py), and `make sizing` prints the
difference sigma, the currents and the drift of an adjacent difference against the same process at 1.8 V and
27 C. For the sizes np_cell held then (pfet 0.42 x 0.15, nfet 0.42 x 0.35 um) it reads weights of -0.331 and 0.637
at tt 1.8 V 27 C and -0.392 and 0.585 at ss 1.62 V -20 C, as measured by hand before, and a drift sigma of
1.36, 1.88 and 0.73 mV at tt, ss and ff.

A selection of the table (run of 2026-12-25, schematic cell):

=====================  ===========  ==========  ===========  =========================
pfet / nfet, W x L um  sigma at tt  I at tt     I at ss_cold drift at tt, ss, ff
=====================  ===========  ==========  ===========  =========================
0.42x0.15 / 0.42x0.35  22.6 mV      5.15 uA     0.53 uA      1.36, 1.88, 0.73 mV
0.42x0.15 / 0.42x0.4   20.6 mV      4.88 uA     0.51 uA      1.06, 1.44, 0.57 mV
0.42x0.15 / 0.42x0.5   18.3 mV      4.40 uA     0.46 uA      0.62, 0.82, 0.36 mV
0.5x0.15 / 0.42x0.5    17.5 mV      4.97 uA     0.59 uA      0.47, 0.64, 0.40 mV
0.63x0.15 / 0.42x0.45  17.7 mV      5.94 uA     0.75 uA      0.52, 0.67, 0.36 mV
0.84x0.15 / 0.42x0.5   15.6 mV      6.33 uA     0.86 uA      0.34, 0.40, 0.32 mV
=====================  ===========  ==========  ===========  =========================

No pair in the table holds both the plan's difference sigma of at least 20 mV and a drift of at most 0.7 mV:
the drift falls as the nfet lengthens or the pfet widens toward equal inversion coefficients, and so does the
sigma, because the pfet is already at its smallest area and the nfet's draw shrinks with its area. Of the pairs
with a drift under 0.7 mV at every process and condition, 0.5 x 0.15 um with 0.42 x 0.5 um keeps the most
sigma with the least current; its ratio of drift to sigma is 3.7 % against 8.3 % now.

That pair was tried in a scratch copy of the project, not committed (np_cell resized alone, the stable bench by
`signoff sim` at ss_cold, 1.62 V, -20 C, seeds 1 and 2, and the adjacent differences of the same array decks
read by hand at that condition and at 1.8 V 27 C, 2026-12-25, schematic cell). The drift sigma of 200
differences came out 1.07 and 1.16 mV, against the table's 0.64 mV, and 2.33 and 2.46 mV for the present cell
on the same seeds (CI run of 2026-12-25 on commit 6b304d3), against the table's 1.88 mV. The bitlines alone
flipped 2.0 and 4.0 % of the 200 bits, against 3.0 and 2.5 % with the present cell, and the plain figure read
3.0 and 4.5 %. So the resize halves the drift, but the table misses a part of it that does not shrink as
fast: each cell sits at its own bias point, up to two sigma of threshold away from the nominal one, so its
devices' inversion levels and weights are its own, and their change with supply and temperature spreads from
cell to cell. The nominal weights see none of that. The cell is not resized: the table is to take the drift
from cells with the kit's mismatch on, many to a pair of sizes, before the choice is made.

A deck of 200 such cells for each of four pairs, with the kit's mismatch on (ss, seed 1, each cell on its own
supply, operating points at 1.62 V -20 C and at 1.8 V 27 C with the draws kept, run by hand on 2026-12-25)
reads a drift sigma of a difference of 2.34 mV for the present cell, 0.99 mV for 0.5 x 0.15 with 0.42 x 0.5 um,
0.99 mV for 0.63 x 0.15 with 0.42 x 0.45 um and 0.58 mV for 0.84 x 0.15 with 0.42 x 0.5 um, with difference
sigmas of 20.3, 17.6, 17.2 and 15.7 mV. The first two agree with the arrays measured above, so cells with
mismatch on predict the drift where the nominal weights do not. Of these four only the last stays under
0.7 mV at that condition, at a difference sigma of about 16 mV.

`make drift` now runs that for every pair of the weight table with a nominal drift under 1 mV and a
difference sigma over 14 mV: 100 cells a pair, seed 1, at tt, ss and ff, at 1.8 V 27 C and the four ends, one
deck a pair and process. A first form put every pair in one deck: with the kit's mismatch each device took
about 0.7 MB in ngspice, the deck 6.5 GB, and one of the three was stopped for lack of memory; one deck a pair
runs in 7.5 minutes on 3 cores. Its table (run of 2026-12-25, schematic cell), worst of the four ends:

=====================  ========================  =========================
pfet / nfet, W x L um  sigma at tt, ss, ff       drift at tt, ss, ff
=====================  ========================  =========================
0.42x0.15 / 0.42x0.35  19.9, 20.2, 19.7 mV       1.94, 2.42, 1.33 mV
0.5x0.15 / 0.42x0.5    15.7, 16.2, 15.2 mV       1.06, 1.17, 0.84 mV
0.42x0.15 / 0.42x1     16.1, 16.6, 15.3 mV       0.63, 0.74, 0.62 mV
0.5x0.15 / 0.42x1      14.8, 15.2, 14.0 mV       0.49, 0.64, 0.56 mV
0.63x0.15 / 0.42x0.7   13.5, 13.9, 12.8 mV       0.63, 0.50, 0.66 mV
0.84x0.25 / 0.42x0.5   13.6, 13.6, 13.5 mV       0.52, 0.33, 0.59 mV
=====================  ========================  =========================

The first two rows agree with the arrays measured above. Four pairs hold 0.7 mV at every process and end; the
one with the most sigma is 0.5 x 0.15 um with 0.42 x 1 um, at 14.8 mV, a ratio of drift to sigma of 4.3 %
against 12 % for the present cell, with 100 cells a pair known to about 7 %. No pair holds the plan's 20 mV
with it, so the resize trades the difference sigma against the drift, and that choice is made with the
response, offset and noise rows run on the resized cell.

Cell drift: the resize
----------------------

Three pairs were carried into the schematic before one was kept (schematic cell, `signoff sim` of
2026-12-25 unless said otherwise).

1. The pair with the most sigma under 0.7 mV, pfet 0.5 x 0.15 um with nfet 0.42 x 1 um, was dropped before a
   bench: the drift table also reads each cell against tt at 1.8 V 27 C (the same seed draws the same
   mismatch at every process), which is what the stable response counts, and every pfet of L = 0.15 um moves
   with the process corner by 1.3 to 1.4 mV at ff, whatever the nfet. That pair reads 1.28 mV against tt, a
   ratio to its sigma of 9 %, where the present cell read 18 %.
2. The pfet of L = 0.25 um follows the process best (ratios of 2.8 to 4 %, for example 0.84 x 0.25 um with
   0.42 x 0.7 um at 11.6 mV sigma, 0.31 mV drift and 0.32 mV against tt), but carries 0.22 to 0.29 uA at
   ss_cold against 0.53 uA before. With 0.84 x 0.25 um and 0.42 x 0.7 um the settle bench read 0.85 mV
   against its 1 mV row and the pair-settling row 0.10 and 0.19 mV against 0.1 mV at ss_cold (two seeds):
   the bitline recovers from the latch's kickback more slowly. Against 0.007 mV at 0.53 uA that error falls
   about as exp(-12 I / uA), so the sizing now asks 0.35 uA at ss_cold, taken from the weight table.
3. Kept: pfet 1.68 x 0.2 um with nfet 0.42 x 0.5 um, the least drift against tt per sigma among the pairs
   with 0.35 uA and 0.7 mV (`make drift`, 100 cells, seed 1): sigma 12.2 mV, drift 0.47 mV, 0.67 mV against
   tt, 0.39 uA at ss_cold and 4.37 uA at tt. On the schematic at ss_cold the settle bench reads 0.14 and 0.21
   mV, pair settling 0.008 and 0.010 mV, and the supply current at tt is 52.1 uA. The stable bench at ss_cold,
   1.62 V, -20 C (three seeds) reads a drift of the 200 differences of 0.52 to 0.57 mV against the table's
   0.47 mV, the bitlines alone flip 0.5 to 1.5 % against 2.0 to 3.0 % before, and the stable response 0.5 to
   1 % against typical, where it read 4.5 % before. Its waveforms were looked at in the settle bench's deck at
   ss_cold, seed 1, with the comparator clocked on pair 0 and the row drivers switching (run by hand on
   2026-12-25): the bitlines rise from their discharged level to about 0.73 V within 150 ns of the challenge,
   the 16.2 mV difference and the front end's input difference follow it, and each clock edge kicks the
   difference by under 0.1 mV, which is gone well before the next rising edge.

The difference sigma is 12.2 mV, short of the plan's 20 mV: no pair in the table holds both, and the sigma of
a pfet of L = 0.2 um at 1.68 um width is what the process tracking and the ss_cold current leave. The simulated
bitline resistance at ss_cold is 67.9 kohm (54.1 kohm before), so the bitline and mux time constant with
160 fF is 11.3 ns against the plan's 7 ns estimate, which the gm/ID tables had put at 5 ns for the old cell;
the settling rows, which measure it, hold. The mux is now sized on the weight table's simulated bitline
resistance, and stays at 1 um. A smaller sigma weighs the comparator's residual and noise more: at 0.46 to
0.50 mV rms the noise estimate of the stable bench puts the share of reads that differ from the reference read
at 1.6 to 2.4 % at that condition, above the noiseless figure.

The model on the kit's draws
----------------------------

The agreement row had judged a model whose device shifts were solved from the same sample's currents. The
model now takes the draws themselves, and the failures on the way were these (agree bench by `signoff sim`,
schematic array, seeds 1 and 2, 2026-12-25).

- The plan named the kit's draws of vth0, toxe, voff and nfactor, which the kit's ngspice mismatch files make.
  The models that signoff's header loads (libs.tech/combined) draw one delvto a transistor instead, so the
  model takes each block's diode draw and switch draw.
- One threshold shift a draw missed the pBlock by up to 2 mV at 4 sigma over half to twice the nominal
  current, a threshold and current-factor shift still by 0.3 to 0.6 mV. A series-resistance shift as well
  brought it to 0.06 mV or less.
- Fitting each grid point's three shifts and then a polynomial for each missed by 0.8 mV at 1.98 V 85 C,
  because the three shifts trade against each other. The coefficients are now fitted to the block voltages
  all at once (0.03 to 0.45 mV).
- The delvto alters set before a reset were dropped by it; they now follow the reset.
- A sweep window of 0.3 V about the bitline did not reach twice the nominal current of a pBlock drawn 4 sigma
  weak at tt, 1.98 V, 85 C, so the map sweeps run from 0 V.
- With the resized cell the sweeps to the supply failed to converge near it, above 1.47 V at ss_cold and at
  1.61 V at tt, both at 1.62 V -20 C, with the pBlock's switch off and the draws moved. They now stop 0.25 V
  under the supply, well above any bitline and any current the maps use.
- With the resized cell the nominal sweep with the nBlock's switch off failed at 32 mV at ss, 1.8 V, 27 C: at
  an abstol of 1e-22 A its floating source node could not settle. At 1e-18 A it does, and the agreement
  figures stayed the same to 0.001 mV.
- The reliability bench at ff_hot stopped on its first instance: at 1.98 V and -20 C the pBlock's map had traded
  its three shifts into coefficients of thousands (a threshold coefficient of 5.7 and a series one of
  -4.5 Mohm a volt), which fit the grid but asked a negative series resistance at the 1 mA end of the model's
  bracket, so the bisection found no crossing. The agreement bench at ff_hot judges 1.98 V 85 C and 1.62 V
  -20 C and did not meet that condition. Each step of the map's fit now carries a ridge of 1e-3 of each
  coefficient's column weight (threshold coefficient -0.89 there), and np_model holds the series resistance
  with its shift at zero or above. The agreement figures moved by 0.01 mV.
- Icarus passes no unpacked array to a function and pads the operands of ?: on strings to equal width, so the
  map's terms come from small functions and the shift's name from a function of its own.

The planted fault that ties the nBlock diode's gate to its source now stops the agreement bench (the two
blocks' currents no longer cross). signoff counts that as an error, not as an item going from pass to fail,
so the fault is not caught (clean-clone CI run of 2026-12-25 on commit a4e7eda) and stands on the pending list
as a listed miss. A second circuit fault swaps the
nBlock row lines of np_column's cells 3 and 4: the transistors still settle, the model holds the draw of the
other cell, and the agreement figure reads 20 and 32 mV against 1.5 mV (tt, seeds 1 and 2).

The model fitted at every run
-----------------------------

The agreement, statistics and reliability benches fitted the model's block curves, maps and trim table at each
run from the netlist they were given. A model so fitted follows whatever circuit it is handed: with the nBlock
gate tied to its source the fit itself stopped (no crossing of the two blocks' currents), so the agreement row
gave no figure and the planted fault was not caught. The model is now a view made once at each corner by the
fit bench and committed (tables/model, `make model-views`), as a behavioural model is delivered, and the
benches judge that view against the transistors they are given. With the fault the agreement bench reads 51
and 55 mV against 1.5 mV (`signoff sim` of the agreement bench on a patched copy, tt, seeds 1 and 2); on the
product it reads 0.34 and 0.37 mV, as before. A test fails when the cell's or the core's device lines change
and the view is not made again, and the two benches whose figures come from the model alone refuse a view made
from another netlist: signoff had refused the statistics bench's figures once it no longer read the netlist.

The offset budget's loads
-------------------------

The model's offset before trim, with the gm/ID budget's weights on a sample's own draws of the extracted core,
missed the offset bench by 0.4 to 0.9 mV on four of eight seeds at tt (mismatch on, bisected to 0.02 mV). The
budget put the front-end loads' weight at I/gm of the pair, 45 mV a unit of relative difference; moved 1 % on
the extracted core, the loads move the flip point by 100.6 mV a unit at tt, 105.6 at ss_cold and 100.9 at
ff_hot (fit bench, mismatch off). The drawn core also has a systematic offset of 0.23 to 0.27 mV, which the
budget has no term for. The pair and latch weights measured on the extracted core agree with the budget's
(front-end pair 1.00, latch pair 0.47 to 0.59, cross-coupled nfets 0.088 to 0.122). The view now carries the
weights measured at each corner and the systematic offset, and with them the model's offset before trim met the
bench to 0.057 and 0.014 mV on seeds 1 and 2 at tt (`signoff sim` of the offset bench). With the measured load
weight the loads' share of the raw offset sigma is about 0.75 mV at tt, against the budget's 0.34 mV, which
takes the budget's total from 1.92 to about 2.03 mV; the range rows keep their margin, since they are measured
on the transistors.

CI time: a looser tolerance for the trim decks
----------------------------------------------

CI took 67 and 77 minutes on 8 cores, against a target of 30, and 46 minutes on commit 963b514. Half of its
CPU time is the offset bench (120 runs, 115 evaluations each, some 240 time points an evaluation, 75 s a run
alone and about twice that with the cores shared) and a quarter the stable bench's three trim searches a run.
At reltol 1e-4 in place of 1e-5 the offset bench ran in 43 to 52 s in place of 75 s, but on seed 1 the single
steps moved by up to 0.035 mV (ff_hot), the pair-change and memory figures by 0.04 mV against their 0.1 mV
rows, and the flip point before trim by 0.09 mV at ss_cold. The tolerance stays at 1e-5. Within a clock period
the time points sit at the edges: 105 in the 10 ns after the rising edge (integration and regeneration) and 66
in the 2 ns after the falling one (the latch's reset), so a longer period or a larger largest step saves
nothing.

Margin reads in the controller
------------------------------

The margin mode of np_ctrl met these failures on the way (logic bench and tests/test_ctrl.py, Icarus 13).

- The range check of M first printed the value in its message. Icarus stops at elaboration on an ``$error``
  with more than one argument, so the message is now a plain string.
- The signals of the moved code were declared below the next-state block that reads them, which Icarus
  refuses. The margin move now sits above that block.
- With the margin block in place, the planted fault ``vote_last_only.patch`` applied only with a fuzz of 1,
  because its last context line had changed. Both controller patches were written again against the new
  file, and the tests apply them with no fuzz.
- In the logic bench no read of a bitline pair could show the move. The model's adjacent pairs differ by 40
  to 80 mV, a move of 8 steps is 7.2 mV, and a read within 5 mV of its flip point fails as too close to
  check. The margin cases now calibrate half a step from a flip point and read with both muxes still on
  bitline 0 after ready, where the difference is exactly zero: a plain read gives the sign, a read moved up
  gives 0 and one moved down gives 1, at any M.
- The first waiting scenario of the unit testbench checked the code after the move with the check that holds
  trim_p and trim_n to trim, and failed. That check now runs at the edge that raises ready.

Screened reads: the share kept
------------------------------

The margin budget asks 5.18 mV: one step of residual move (1.0 mV, the largest step's limit), 3 sigma of a
kept bit's drift at the cell drift row's 0.7 mV, and 4 sigma of a use-time read's noise at the .noise
estimate with the bitlines (0.52 mV). At the smallest step of 0.558 mV that is M = 10 steps. The plan put the
masked share at about 20 %, with a difference sigma of 20 mV; the cell's 12.2 mV masks far more. Three
attempts, each the stable bench at ss_cold (the largest drift), three seeds and the four ends of the ranges,
enrolled at the same process at 1.8 V and 27 C (`signoff sim`):

=====  ==========================================  ===============  ================
M      Margin taken from                           Share kept       Kept bits that
                                                                    differ
=====  ==========================================  ===============  ================
10     the budget, single reads                    54.5 to 57.5 %   0 of 12 runs
6      the budget's terms added as root sum square 68.5 to 73.5 %   0 of 12 runs
4      a margin under every noise and drift term   76.5 to 81.5 %   0 of 12 runs
=====  ==========================================  ===============  ================

None keeps 80 % at every seed, and the two smaller margins do not cover their own budget, so a kept bit's
read may still turn with noise. M stays at 10, the budget's, and the share kept stands on the pending list. A
difference sigma of 20 mV would keep about 70 % at M = 10 and 80 % at M = 6.
The model puts the worst screened error rate of a single read at 7e-30 with M = 10 and 2e-13 with M = 6, and
keeps 53 to 61 % and 70 to 76 % (reliability bench, 64 instances, every challenge and corner), so the budget's
straight sum of worst terms is conservative; M stays at the budget's until the drift and noise of kept bits are
known from more than the model.

Screened reads: code 16 in the margin judgement
-----------------------------------------------

Reading the change again found that the macro bench's margin judgement looked the calibrated code up in the
view's trim table by sign and magnitude. The table keeps code 0 once, as sign 0, so a die calibrated to sign 1
and magnitude 0 (code 16), or a moved code landing on 0 with sign 1, would have stopped the post step with a
missing key and given no figure. No seed of the CI run calibrated to code 16. The flip point of a code is now
taken in one place (views.trim_point), which the macro and reliability benches share, and a unit test covers
both signs of magnitude 0. The post step, run again on the six macro runs of the clean-clone CI run on commit
b9801b1, gave the same figures.
