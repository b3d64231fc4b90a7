=========
Sequencer
=========

1 Design
========

The sequencer (rtl/sequencer.v) starts the 32.768 kHz Pierce oscillator
and tells the sensor node when its clock can be used. It runs on VOUT, so
it does not start the LDO. A power-on reset on VOUT (rst_n) holds it until
VOUT is up, and the LDO starts from VIN alone.

With enable high the block waits for power-good (pg), raises osc_en, counts
OSC_COUNT cycles of the squared oscillator output (osc_clk) and then raises
clk_ok. pg comes from a comparator outside the block that rises at 1.0 V and
falls at 0.9 V. The block takes a change of pg only after it has held for
DEGLITCH cycles of clk_ref, the slow clock of the node's always-on RC
oscillator. An oscillator that has not finished its count within TIMEOUT
clk_ref cycles of osc_en, or a pg that does not come within TIMEOUT cycles,
ends in FAULT.

The state machine, the deglitch and the time-out run on clk_ref. The cycle
count runs on osc_clk. Every output is a flip-flop on clk_ref, and every
flip-flop is reset asynchronously by rst_n, either directly or through the
reset synchroniser of its domain.

2 Ports
=======

The ports are listed below.

=======  =========  ===============================================
Port     Direction  Description
=======  =========  ===============================================
clk_ref  input      slow always-on clock for deglitch and time-outs
rst_n    input      power-on reset from VOUT, asserted low
enable   input      start request for the oscillator
pg       input      VOUT above the power-good level
osc_clk  input      squared oscillator output
osc_en   output     oscillator enable
clk_ok   output     oscillator counted stable
fault    output     power-good or clock time-out
=======  =========  ===============================================

3 Operation
===========

3.1 States
----------

The states, their outputs and their transitions are given below. Where a
state has several events, they are taken in the order listed. In READY,
clk_ok follows the deglitched pg.

=========  ======  ======  =====  ==========================================  ==========
State      osc_en  clk_ok  fault  Event                                       Next state
=========  ======  ======  =====  ==========================================  ==========
OFF        0       0       0      enable high                                 WAIT_PG
WAIT_PG    0       0       0      enable low                                  OFF
\                                 pg high for DEGLITCH cycles                 OSC_START
\                                 TIMEOUT cycles in WAIT_PG                   FAULT
OSC_START  1       0       0      enable low                                  OFF
\                                 pg low for DEGLITCH cycles                  WAIT_PG
\                                 four cycles in OSC_START                    COUNT
COUNT      1       0       0      enable low                                  OFF
\                                 pg low for DEGLITCH cycles                  WAIT_PG
\                                 terminal count back on clk_ref              READY
\                                 TIMEOUT cycles since OSC_START was entered  FAULT
READY      1       pg      0      enable low                                  OFF
FAULT      0       0       1      enable low                                  OFF
=========  ======  ======  =====  ==========================================  ==========

A loss of pg in READY drops clk_ok but keeps osc_en high, so the crystal
does not have to start again, and clk_ok returns once pg has held for
DEGLITCH cycles. READY has no time-out. A loss of pg before READY returns
the block to WAIT_PG with osc_en low, because the oscillator has not been
counted yet and its start-up on a low supply would not be trusted. The
count starts again from zero, and the time-out starts again on the next
entry to WAIT_PG.

FAULT holds, with osc_en low, until enable falls or rst_n is asserted. A
new enable then starts from OFF, so the node decides whether to try again.

3.2 Timing
----------

The latencies below are counted in clk_ref rising edges from the first one
after the input changes, and the testbench checks each of them.

=====================================  ==================================================
Event                                  Response
=====================================  ==================================================
pg held in WAIT_PG                     osc_en rises at edge DEGLITCH + 3
pg lost or back in READY               clk_ok follows at edge DEGLITCH + 2
enable low in any state                outputs low at edge 3
enable high, pg never high             fault rises at edge TIMEOUT + 3
osc_en high, count not back            fault rises TIMEOUT cycles after osc_en
count started                          count_done at osc_clk edge OSC_COUNT + 2
count_done high                        clk_ok two to three clk_ref cycles later
rst_n low                              outputs low at once, without a clock
=====================================  ==================================================

4 Parameters
============

The node's clk_ref is assumed to be a 32 kHz RC oscillator that stays
between 10 kHz and 100 kHz over process, supply and temperature. It is
outside the project and this range is an assumption, not a measured
figure. The counter widths follow from the parameters through $clog2.

The parameters, their defaults and the reason for each default are given
below.

=========  =======  ====  ============================================================
Parameter  Default  Bits  Reason
=========  =======  ====  ============================================================
OSC_COUNT  4096     12    125 ms of oscillation after the squarer's first edges
DEGLITCH   8        3     80 us at 100 kHz, ten times the LDO's longest load-step
                          settling, and 0.8 ms at 10 kHz
TIMEOUT    200000   18    2.0 s at 100 kHz, above the worst start-up and count (1.29 s)
=========  =======  ====  ============================================================

OSC_COUNT does not measure the amplitude. It gives the amplitude time to
grow after the squarer starts to toggle. The bench's start-up figure is
ln(0.9 I_final / I_start) time constants of growth, about 14 at the tt
drive level of 43 nW (Pierce Amplifier, Section 5.2), so its 668.3 ms at
ff_hot_rchigh and 1.164 V (Pierce Amplifier, Section 4) is one time
constant in about 47 ms. The time-scaled transient takes 1.74 times as
long, one time constant in about 81 ms and near 1.16 s in all. 4096 cycles
are therefore 1.5 to 2.7 time constants at the slowest corner, a growth of
at least 4.6 times on the average rate between the first counted edge and
clk_ok. A power of two keeps the counter at 12 bits.

DEGLITCH must outlast a dip of VOUT during a load step and still report a
real loss quickly. The longest settling after a load step is 7.74 us
(ff_hot_rchigh in Per-corner Regulation). Eight cycles take 80 us at the
fastest clk_ref and 250 us at 32 kHz. An allowed 150 mV undershoot from
1.164 V reaches 1.014 V and stays above the 0.9 V falling level, so pg
does not fall at all.

TIMEOUT covers the worst start-up on the transient's figure (1.16 s) and
the count (125 ms) at the fastest clk_ref, with 0.7 s to spare. At 32 kHz
the time-out is 6.25 s and at 10 kHz it is 20 s, which only delays the
report of a dead crystal. The same count bounds the wait for pg. TIMEOUT
must exceed the four cycles of OSC_START plus the count, taken at the
fastest clk_ref, and DEGLITCH and OSC_COUNT must be at least 1.

5 Crossings
===========

clk_ref and osc_clk are unrelated, and pg, enable and the release of rst_n
are asynchronous to both. The crossings are listed below.

===============  ===============  =========================================================
Signal           Direction        Method
===============  ===============  =========================================================
rst_n release    into clk_ref     two flip-flops, asserted asynchronously
enable           into clk_ref     two flip-flops
pg               into clk_ref     two flip-flops, then the deglitch
count_run        into osc_clk     clears the count asynchronously, released through two
                                  flip-flops on osc_clk, and asserted by rst_n as well
count_done       into clk_ref     two flip-flops, a level held until count_run clears it
===============  ===============  =========================================================

count_run is high in COUNT and READY. It clears the count asynchronously
because osc_clk stops whenever osc_en is low, and a clear clocked by
osc_clk would wait for the next start. Without it, a count left complete
by an enable dropped in READY would raise clk_ok at the next start before
any new cycle was counted. OSC_START lasts four cycles, so count_done
has crossed back low before COUNT reads it.

6 Verification
==============

6.1 Testbench
-------------

verif/sequencer_tb.v drives clk_ref at 31.1 us (32.15 kHz) and osc_clk at
30.517578 us (32.768 kHz), with OSC_COUNT = 64, DEGLITCH = 8 and
TIMEOUT = 400. Two cases run clk_ref at 99.7 us and 9.97 us instead, the
ends of the assumed range, and TIMEOUT = 400 covers the oscillator model
and the count at the faster one. The oscillator model toggles 25 cycles
after osc_en rises and rings on for 4 cycles after it falls. Every input
changes on a falling edge of clk_ref, and a pulse of n cycles is sampled
on n rising edges.

Throughout the run the testbench checks that clk_ok is never high while
osc_en is low and that fault never comes with osc_en or clk_ok. Each rise
of clk_ok must follow at least OSC_COUNT oscillator cycles since osc_en
rose. The first one after osc_en must come after OSC_COUNT + 2 cycles
plus the two to three clk_ref cycles of the return crossing, converted to
oscillator cycles. A watchdog of 400 ms of simulated time fails the run.
The states are read through the outputs, and through the state register
where the outputs cannot tell (OFF against WAIT_PG, COUNT against
OSC_START, and the state in which an enable drop is taken).

The cases are listed below.

===============  ==============================================================================
Case             Stimulus and check
===============  ==============================================================================
normal           reset, enable, pg, osc_en after DEGLITCH + 2 to 4 cycles, clk_ok, READY held
normal_slow_ref  the same with clk_ref at 99.7 us
normal_fast_ref  the same with clk_ref at 9.97 us, clk_ok after exactly OSC_COUNT + 2 cycles
drop_off         enable low with pg high for TIMEOUT + 20 cycles, outputs low, state OFF
pg_short_wait    pg pulse of DEGLITCH - 1 cycles in WAIT_PG, ignored
pg_long_wait     pg pulse of DEGLITCH + 1 cycles in WAIT_PG, taken, then the loss returns to
                 WAIT_PG with osc_en low, and a held pg reaches clk_ok
pg_glitch_ready  pg loss of DEGLITCH - 1 cycles in READY, clk_ok and osc_en stay high
pg_loss_ready    pg loss of DEGLITCH + 1 cycles in READY, clk_ok falls and returns no sooner
                 than DEGLITCH cycles after pg, osc_en stays high, then a loss of TIMEOUT + 16
                 cycles without fault
pg_loss_count    pg loss in COUNT, back to WAIT_PG with osc_en low, then a full count
osc_stuck        oscillator that never toggles, fault TIMEOUT cycles after osc_en,        
                 never clk_ok, FAULT held with enable high
pg_timeout       pg never high, fault TIMEOUT + 2 to 4 cycles after enable, never osc_en
drop_wait_pg     enable dropped in WAIT_PG, outputs stay low when pg comes
drop_osc_start   enable dropped in OSC_START, osc_en falls, never clk_ok
drop_count       enable dropped in COUNT, osc_en falls, then a full count again
drop_ready       enable dropped in READY, osc_en and clk_ok fall on the same edge
drop_fault       enable dropped in FAULT, fault falls, OFF held, then a normal start
reset_count      rst_n asserted between clock edges in COUNT, outputs low at once, and a
                 normal start after the release
stale_count      enable dropped in READY with the oscillator stopped at once, then enable
                 again, fault after the time-out and never clk_ok from the old count
===============  ==============================================================================

The testbench prints one line for each case, then PASS, or FAIL with the
number of failed checks. On a failure it ends with $fatal, so vvp exits
with status 1 and adds two lines of its own after that last line.

6.2 Test run
------------

tests/sequencer.test compiles the testbench with ``iverilog -g2012``, runs
it with ``vvp -n``, lints rtl/sequencer.v with ``verilator --lint-only
-Wall``, synthesises it with ``yosys -q -l LOG -p "read_verilog
rtl/sequencer.v; synth -top sequencer; stat"`` and checks the log for a
latch, a warning or a flip-flop without an asynchronous reset. It applies
each patch of tests/faults to a copy of rtl/ and expects the testbench to
fail. It also overrides the testbench's OSC_COUNT and TIMEOUT with
``iverilog -P`` so that the normal start cannot finish, and expects the
watchdog to end the run with a failure. A missing tool fails the test.

The planted faults are listed below.

===========================  ========================================  ================================
Patch                        Fault                                     Failing cases
===========================  ========================================  ================================
sequencer_no_deglitch.patch  pg taken without the deglitch             pg_short_wait, pg_glitch_ready
                                                                       and six others
sequencer_drop_osc_en.patch  osc_en dropped when pg is lost in READY   pg_loss_ready
===========================  ========================================  ================================

``tclsh tests/sequencer.test``, run from the project root with Icarus
Verilog 13.0, Verilator 5.046 and Yosys 0.69, passed its six tests. In
that run the testbench passed all 18 cases and vvp took 0.06 s of wall
clock, Verilator gave no warning and Yosys inferred no latch.

6.3 Synthesis
-------------

Yosys maps the sequencer with its default parameters to 212 generic cells,
listed below. The 52 flip-flops all have an asynchronous reset.

=============  =====
Cell           Count
=============  =====
$_AND_         74
$_XOR_         30
$_DFF_PN0_     40
$_DFFE_PN0P_   12
$_NAND_        16
$_ANDNOT_      11
$_NOR_         9
$_OR_          8
$_NOT_         4
$_ORNOT_       3
$_XNOR_        3
$_MUX_         2
Total          212
=============  =====

7 Limits
========

The sequencer does not watch the clock after READY. An oscillator that
stops in READY leaves clk_ok high until enable falls or rst_n is asserted.
The simulation models no metastability, so it shows the synchronisers'
latency but not their settling, and no clock-domain-crossing tool has
been run on the block.
