Logic
=====

The logic of the slice is ``nowdq_ctrl`` in ``rtl/``, SystemVerilog with one
module a file and the shared constants in ``nowdq_pkg``. It carries host words
to and from the serialiser and deserialiser, generates and checks PRBS7 and
PRBS15, holds the registers, and trains the slice: both duty-correction loops,
the read clock's interpolator phase, the two slicer references and the word
alignment. After training it tracks the duty codes and the interpolator code
in idle gaps.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 12 62

   * - Port
     - Dir
     - Clock
     - Meaning
   * - ``clk_word``
     - in
     -
     - 125 MHz word clock (62.5 MHz in half mode), from the transmit divider
   * - ``clk_tx``
     - in
     -
     - 250 MHz (ck250), rising edges aligned with those of ``clk_word``
   * - ``clk_rx``
     - in
     -
     - 250 MHz (ck_rx250) from the receive divider, any phase
   * - ``rst_n``
     - in
     - async
     - reset, active low, released synchronously in each clock domain
   * - ``wdata[15:0]``
     - in
     - word
     - host write word, bit 0 sent first
   * - ``rdata[15:0]``, ``rvalid``
     - out
     - word
     - read word after the FIFO and the word shift, bit 0 the earliest
   * - ``idle``
     - in
     - word
     - the link carries no traffic (an idle gap), may fall at any time
   * - ``reg_addr[2:0]``, ``reg_write``, ``reg_wdata[31:0]``
     - in
     - word
     - register write when ``reg_write`` is high
   * - ``reg_rdata[31:0]``
     - out
     - word
     - register read, combinational from ``reg_addr``
   * - ``wd[7:0]``
     - out
     - tx
     - to the serialiser, ``wd[0]`` sent first, ``wdata[7:0]`` before
       ``wdata[15:8]``
   * - ``oe``, ``odt_en``
     - out
     - word
     - driver enable, termination enable
   * - ``half``
     - out
     - word
     - half-speed mode (CTRL)
   * - ``rd[7:0]``
     - in
     - rx
     - from the deserialiser, ``rd[0]`` the earliest, even positions from the
       even slicer
   * - ``dcc_tx[6:0]``, ``chop_tx``, ``dclk_tx``
     - out
     - word
     - transmit DCC code, sensor swap state, sensor comparator clock
   * - ``q_duty_tx``
     - in
     - async
     - transmit sensor decision
   * - ``dcc_rx[6:0]``, ``chop_rx``, ``dclk_rx``
     - out
     - word
     - the same for the receive clock
   * - ``q_duty_rx``
     - in
     - async
     - receive sensor decision
   * - ``pi[7:0]``
     - out
     - word
     - interpolator code, one clock period in 256 codes, wrapping
   * - ``q_dll``
     - in
     - async
     - phase detector decision
   * - ``vref_even[6:0]``, ``vref_odd[6:0]``
     - out
     - word
     - reference DAC code of each slicer
   * - ``dram_pattern[1:0]``
     - out
     - word
     - what the DRAM bench sends on reads: 0 nothing, 1 the PRBS that CTRL
       selects, 2 ``ALIGN_WORD`` repeated

Every output is a flip-flop or a multiplexer of flip-flops, except
``reg_rdata``. The three asynchronous decisions pass through two flip-flops
on ``clk_word`` before they are used.

Data stages
-----------

The 16:8 stage registers the host word (or the PRBS generator, CTRL
``transmit_prbs``) on ``clk_word`` and sends ``wdata[7:0]`` then
``wdata[15:8]`` on ``wd``. Its ``clk_tx`` flip-flops take the falling edge of
``clk_tx``, so they never sample on an edge that coincides with one of
``clk_word``. Only the word clock's toggle crosses in the first half period.
The low half is chosen from transmit-side flip-flops alone and taken from the
word register at the second falling edge, 6 ns after the word changed and 2 ns
before it changes again, so a deep word clock tree costs no timing. The
serialiser's own flip-flops take ``wd`` on the next rising edge, a 2 ns path.

On read, pairs of ``rd`` bytes become 16-bit words on ``clk_rx`` (first byte
in bits 7:0). An 8-word FIFO with gray-coded pointers carries them into
``clk_word``. Reading starts once 3 words wait and stops when the FIFO runs
empty, which only a receive clock slower than the word clock can cause. The
word shift then takes 16 bits from the current and the previous word:
``rdata[i]`` is stream bit ``WORDSHIFT + i`` counted from bit 0 of the
previous word. Bits at even positions of every FIFO word come from the even
slicer whatever the shift, since 8 is even.

The read latency from ``rd`` to ``rdata`` is not fixed, because the phase of
``clk_rx`` is not.

Registers
---------

``reg_rdata`` is combinational: it shows the register at ``reg_addr`` in the
same cycle. Writes take effect on the next ``clk_word`` edge.

.. list-table::
   :header-rows: 1
   :widths: 6 14 12 68

   * - Addr
     - Name
     - Reset
     - Fields
   * - 0
     - CTRL
     - 0
     - ``[0]`` half, ``[1]`` PRBS15 (0 PRBS7), ``[2]`` start (reads 0),
       ``[3]`` force codes, ``[4]`` drive, ``[5]`` transmit PRBS,
       ``[7:6]`` pattern after training, ``[8]`` clear error count (reads 0),
       ``[9]`` hold (no idle-gap tracking)
   * - 1
     - STATUS
     - 0
     - ``[0]`` ready, ``[1]`` busy, ``[4:2]`` failed step, ``[7:5]`` step in
       progress, ``[8]`` reads 0, ``[9]`` even window clipped, ``[10]`` odd
       window clipped, ``[11]`` PRBS lock, ``[12]`` aligned,
       ``[31:16]`` error count (saturates)
   * - 2
     - CODES
     - 64, 64, 0
     - ``[6:0]`` dcc_tx, ``[13:7]`` dcc_rx, ``[21:14]`` pi. A read gives the
       codes in use, a write sets the forced codes.
   * - 3
     - CODES2
     - 64, 64
     - ``[6:0]`` vref_even, ``[13:7]`` vref_odd, read and write as CODES
   * - 4
     - TIMEOUT
     - 16384
     - ``[23:0]`` word clocks allowed to each step
   * - 5
     - WORDSHIFT
     - 0
     - ``[3:0]`` word shift (training writes it, the host may too),
       ``[8]`` aligned (read only)
   * - 6
     - SETTLE
     - 256
     - ``[15:0]`` word clocks from a sensor code or swap change to its read
   * - 7
     - LIMITS
     - 32
     - ``[7:0]`` CHECK_WORDS (0 counts one word)

A write to CTRL with start set, or one that changes half, starts training and
clears the error count. A start while training aborts every loop and begins
again. With force codes set, CODES and CODES2 drive the code outputs, training
runs word alignment alone, and nothing tracks.

Outside training ``oe`` follows CTRL drive and ``odt_en`` its inverse, and
``dram_pattern`` follows CTRL pattern. From the start write to the end of
training ``oe`` is 0, ``odt_en`` is 1 and the sequencer sets
``dram_pattern``.

The error count and PRBS lock come from a 16-bit checker on ``rdata``. Lock
needs 5 error-free words in a row and is lost on any error. Training clears
the count again as it sets ready, after the DRAM bench has been sending the
CTRL pattern long enough for it to reach the checker (see below). A host that
writes the PRBS into CTRL pattern together with start therefore reads a count
of errors made since ready, and lock once 5 clean words have passed.

Bring-up sequence
-----------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 14 56

   * - Step
     - Name
     - Pattern
     - Pass test
   * - 1
     - transmit duty
     - 0
     - neither trip code at 0 or 127, both decisions seen in verify
   * - 3
     - phase lock
     - 0
     - a detector transition within 272 codes of the scan's start
   * - 2
     - receive duty
     - 0
     - the same as step 1
   * - 3
     - phase lock again
     - 0
     - the same as the first phase lock
   * - 4
     - reference even
     - 1
     - a run of at least 8 error-free codes
   * - 5
     - reference odd
     - 1
     - the same
   * - 6
     - word alignment
     - 2
     - one shift matches ``ALIGN_WORD`` on 4 words in a row

Steps run in this order after a start. The phase is locked a second time
after the receive duty step, because a ``dcc_rx`` step moves the rising edge of
sclk by about half its correction. Each step has TIMEOUT word clocks from its
own beginning, and a step that times out or fails its test stops the sequence
with its number in STATUS failed step, busy and ready low. Both phase locks
report step 3. A stuck forwarded clock, a stuck detector or a duty error
beyond the DCC range therefore ends as a failed step and never as ready. Note
that TIMEOUT must cover the longest step: a duty step takes 30 reads of
SETTLE + 6 word clocks, about 7,900 at the default SETTLE, a reference step
128 codes of 44 word clocks with the default CHECK_WORDS, and a phase lock at
most 16 + 273 reads of 9 word clocks, about 2,500.

Once word alignment has found its shift, the sequencer hands the DRAM bench
the CTRL pattern and waits 64 word clocks for that pattern to pass the FIFO,
the word shift and the checker's history. It then clears the error count and
sets ready on the same edge. The 64 word clocks count against the alignment
step's TIMEOUT.

Duty loops
----------

The sensor of each clock pair is read as follows. After a change of code or
swap state the loop waits SETTLE + 1 word clocks, raises ``dclk`` for 4 word
clocks and lowers it. The decision used is ``q`` as sampled on the third
``clk_word`` edge after ``dclk`` rose, while ``dclk`` is still high, so the
sensor must decide within 3 word clocks. SETTLE counts word clocks, so in
half mode the same value waits twice as long.

We assume that a higher code raises the pair's difference (a - b). With
``chop = 0``, ``q = 1`` means (a - b) above the first threshold. With
``chop = 1`` the inputs are swapped and ``q = 1`` means (b - a) above the
second threshold. The loop orients every decision as ``q xor chop``, which is
1 when the code lies above that state's trip code.

* A 7-bit binary search in each swap state finds the trip code, the highest
  code whose oriented decision is 0.
* The code becomes the mean, ``(trip0 + trip1 + 1) / 2``. A trip code of 0 or
  127 fails the step here.
* 16 verify reads follow, alternating the swap state on every read and the
  code between the mean - 2 and the mean + 2 on every second read. The step
  passes when the oriented decisions include both a 0 and a 1. The two codes
  either side keep that true when a trip code was found one code off.

The transmit loop runs first, and the receive loop after the first phase
lock. With the default SETTLE
(5 filter time constants of 410 ns, above the slow corner's 378 ns) a loop
takes about 62 us.

Phase loop
----------

The interpolator turns the read clock through one period in 256 codes, and
code 255 + 1 is code 0, so the loop has no range end and every lock point
costs the same delay in use. The code only ever moves by one step, through the
wrap as well, because a move of several codes on a running clock could
misweight the interpolator's output for a cycle. The reset code is 0.

Each detector read waits 3 word clocks after a code change and takes the
majority of 5 synchronised samples.

* Acquisition reads the detector at its start code and then steps the code up
  one a read. The first read whose majority differs from the first one gives
  the lock point. A transition from 0 to 1 and one from 1 to 0 both lock,
  and the loop keeps the decision read below the lock point (its polarity),
  because tracking moves the code in opposite directions for the two.
* The first lock starts at the code in use, which is 0 after reset. The
  second lock first steps the code down 16 codes, one a word clock, and scans
  up from there, so a lock point that the ``dcc_rx`` step moved down by up to
  16 codes is found again.
* A scan that has moved the code 272 codes (one turn and 16) without a
  transition fails the step. The code then stands 16 codes past its start,
  and the loop keeps no other flag.

Reference search
----------------

The DRAM bench sends the PRBS that CTRL selects. The search waits 64 word
clocks, then sweeps the slicer's code from 0 to 127. At each code it waits 12
word clocks for the FIFO and the checker history, then counts that slicer's
errors over CHECK_WORDS read words. A code passes with no error. The centre
of the longest run of passing codes becomes the slicer's code (the lower of
two middle codes, and the lower of two equal runs). A run shorter than 8
fails the step, and a run that touches 0 or 127 sets that slicer's clipped
flag without failing it. The odd
slicer sits at 64 while the even one is swept, and the even slicer keeps its
found code during the odd sweep.

Each slicer has its own checker on the 8 bits of every word that it decided.
A PRBS decimated by 2 is the same sequence at another phase, so these
checkers use the full polynomial.

PRBS
----

PRBS7 is ``b[n] = b[n-6] xor b[n-7]`` (x^7 + x^6 + 1) and PRBS15 is
``b[n] = b[n-14] xor b[n-15]``. The generator gives 16 bits a word clock.
The checkers predict each bit from the received bits before it, so they need
no seed and one wrong bit counts three errors. A run of zeros as long as the
register counts every bit as an error, so DQ stuck low and DQ stuck high both
read as errors and never lock.

Word alignment
--------------

``ALIGN_WORD`` is ``16'hE516``, sent bit 0 first. Its 16 rotations all differ,
and each differs from the word itself in at least 8 bits. The search compares
all 16 shifts of the raw read stream with it on every word, and stores the
shift in WORDSHIFT once the same shift has matched on 4 words in a row.

Idle-gap tracking
-----------------

Once ready, with force codes and hold clear, the loops track in idle gaps.
Codes move only in gaps.

* The phase loop reads the detector in the first 10 word clocks of every gap
  and moves the code one step toward the null: up when the majority equals
  the polarity, down otherwise, wrapping at both ends.
* From the 16th word clock of a gap each duty loop applies the trip code of
  one swap state as a trial code, with that swap state, waits SETTLE + 1
  word clocks and reads once. The trip code moves one step down when the
  decision is 1 and one step up when it is 0, so it dithers by one code
  about the trip. The mean of the two trip codes is then applied again.
* The swap state alternates from one read to the next. A gap takes at most
  one duty read, and a gap shorter than SETTLE + 21 word clocks takes none.

When ``idle`` falls before the read, the trial code is withdrawn on the first
``clk_word`` edge that sees it low. That is the edge at which the first
traffic word after the gap is taken, so no data leaves with a trial code when
``idle`` comes from a flip-flop on ``clk_word``.

Timing constraints
------------------

``flow/nowdq_ctrl.sdc`` times the logic in full mode, which has the faster
clocks. Half mode halves every clock and is not timed apart.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Clock
     - Period
     - Source and relation
   * - ``clk_word``
     - 8 ns
     - ck125, one div2 after ck250, so its edges lag ``clk_tx`` by the
       divider's clock-to-q (144 ps at fast, 268 ps at slow on
       ``benches/blocks/div2.sp``), given as source latency
   * - ``clk_tx``
     - 4 ns
     - ck250 from the transmit dividers, related to ``clk_word``
   * - ``clk_rx``
     - 4 ns
     - ck_rx250 from the dividers on sclk, asynchronous to both

Each clock carries 60 ps of setup uncertainty (the largest pad-to-sclk shift
under a 5 % supply step at slow, 57 ps) and 30 ps for hold, and every cell and
net a 5 % derate early and late. The port budgets come from the slice's own
cells:

* ``wd`` is taken on the rising edge of ck250 by the slice's input
  flip-flops, kit ``sg13g2_dfrbp_1`` ahead of the 8:2 latch tree: 0.39 ns of
  set-up and 0.09 ns of hold at the slow Liberty corner.
* ``rd`` changes after the falling edge of ck_rx250, 182 to 229 ps at slow
  and 87 to 110 ps at fast (``benches/blocks/read_word_timing.sp`` on the
  demux2 cells with their real clocks and loads). A rising edge is never
  closer than 1.76 ns to a change.
* The codes and controls to the slice must settle within half a word clock.
  The slice reads them no sooner than SETTLE word clocks after a change.
* The host has 30 % of the word clock on each side of its ports.

The exceptions are these:

* The serialiser takes a word at the second falling ``clk_tx`` edge after the
  word clock edge, a two-cycle path from ``word_held``.
* The read FIFO's gray pointers are bound to one receive clock period and its
  words to one word clock period, without hold checks. A word is read two
  word clocks after its write at the earliest.
* ``q_duty_tx``, ``q_duty_rx`` and ``q_dll`` enter two-flop synchronisers and
  are bound to 2 ns.
* ``rst_n`` only asserts the reset synchronisers. The transmit domain's
  synchroniser releases on the falling edge, as its flip-flops take it.

Results
-------

On the behavioural slice of ``tests/cases/rtl/nowdq_training_tb.sv`` (Icarus,
full mode, default registers), training takes 228.0 us from the start write to
ready with a lock on a rising detector transition (PRBS7 or PRBS15), and
227.1 us with one on a falling transition. That slice is a simple
SystemVerilog stand-in, not the model: duty sensors with offsets of +45 and
-45 mV that read the previous code when read within 1.2 us of a change, an
interpolator of 1000 ps in 256 codes whose receive DCC moves the sclk edge by
1.5 ps a code, and a fixed window of reference codes for each slicer. The same
bench fails step 1 for a duty null beyond the DCC range, step 3 for a detector
stuck from reset and for one stuck from the receive duty step on, and step 4
for DQ stuck low. It shows the second lock following the 9 ps that the
receive duty step moved the edge, the read checker locked with no error from
ready on, the transmit duty loop and the interpolator code following a drift
in idle gaps, and the code tracking from 3 through 0 to 251.

The cocotb bench (``python3 -m nowdq.logic``) closes the loops around the
model. On the synthetic typical record of ``tests/cases/model/typical.json``
it trains from reset to ready in 232.0 us in full mode and 455.3 us in half
mode, and the read checker is locked with no error over the 64 read words
after ready in both.

``make rtl-check`` reads the RTL with Icarus (``-Wall``) and with Yosys
(``read_slang``, ``synth``), and fails on any warning. ``python3 -m
nowdq.reset_test`` runs the reset test and prints
``reset_unknown_outputs``, the number of output bits that are X or Z after
reset with the clocks running.
