Logic
=====

beiquad_logic runs on clk, the 0° phase divided by eight (62.5 to 87.5 MHz in lock, at most 175 MHz
over all codes). After reset it waits for the bias, finds the band and the DAC code of zero detuning
by counting the received clock with injection held, searches the sampler's phase index with injection
on, acquires lock with a bang-bang integrator, trims the duty cycle and spacing of the four phases, and
then tracks drift. It also flags lock and loss of lock and holds a small register block.

The only logic on ck_ref8 is the reference side of the frequency counter. rst_n is asserted
asynchronously and released through a two-flop synchroniser in each clock domain, and samp_q, det_q
and the register request each pass two flops before use. The RTL is in rtl/, one module a file.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Function
   * - beiquad_logic
     - top level, control and preset registers, register read-back
   * - beiquad_sequencer
     - start-up sequence, band and zero-detuning arithmetic, phase search, integrator, lock and rail
   * - beiquad_freq_counter
     - counter on ck_ref8, Gray crossing to clk, 32-clock monitor windows and single counts of 8 to 128 clocks
   * - beiquad_trim
     - duty and spacing searches, trim codes and detector selection
   * - beiquad_reg_port
     - four-phase register handshake
   * - beiquad_sync, beiquad_reset_sync
     - two-flop synchronisers

Ports
-----

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Function
   * - clk
     - in
     - logic clock, ph0 divided by eight
   * - ck_ref8
     - in
     - received clock divided by eight, clocks the counter only
   * - rst_n
     - in
     - asynchronous reset, active low
   * - samp_q
     - in
     - sampler decision, high while the ring runs ahead of the sampler's crossing
   * - det_q
     - in
     - detector decision, high when the XOR average is above the XNOR average with det_swap low, and
       below it with det_swap high
   * - band[3:0], dac[5:0]
     - out
     - ring codes, higher is faster, except that f0 falls slightly at the DAC carries from 15 to 16 and from
       31 to 32, reset 8 and 32
   * - tu[19:0], td[19:0]
     - out
     - rising- and falling-edge trims of phase p in bits 5p+4..5p, a higher code an earlier edge, reset 16 each
   * - off[3:0]
     - out
     - sampler offset trim, reset 8, set by register only
   * - det_sel[2:0], det_swap
     - out
     - detector selection and comparator swap, reset 0
   * - samp_quad[1:0], samp_code[4:0]
     - out
     - sampler phase index 32 samp_quad + samp_code, reset 16
   * - inj_en
     - out
     - injection enable, low from reset until the phase search
   * - lock, ready, cal_fail, rail
     - out
     - status
   * - reg_req, reg_we, reg_addr[3:0], reg_wdata[7:0]
     - in
     - register request from a host on any clock
   * - reg_ack, reg_rdata[7:0]
     - out
     - register acknowledge and read data

Sequence
--------

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - inj_en
     - Action
   * - bias
     - 0
     - 0
     - waits 64 clocks after reset at band 8, DAC 32
   * - band search
     - 1
     - 0
     - four binary decisions on the band from counts of 8, 8, 16 and 16 clocks at DAC 32
   * - zero detuning
     - 2
     - 0
     - a 32-clock count picks the nearer band and predicts the DAC code, two 128-clock counts correct it
   * - phase search
     - 3
     - 1
     - two decisions for samp_quad, five for samp_code and a one-code test, at the zero-detuning code
   * - acquisition
     - 4
     - 1
     - DAC moves one LSB per update until lock
   * - trim
     - 5
     - 1
     - duty and spacing searches, tracking gear running
   * - tracking
     - 6
     - 1
     - DAC moves 1/64 LSB per update, ready follows lock
   * - fail
     - 7
     - 0
     - cal_fail set, codes held, waits for start or an entry

In the band search the bits are decided from band 3 down. Each count starts with the band bit under
test set, and a count below the expected one (a fast ring) clears it. Every count starts four clocks
after the code change for the counter's lag plus two clocks for the ring to settle, so that every
counted reference edge comes after the change.

Zero detuning counts 32 clocks at DAC 32. A count error e (the count less its expected value) moves
the DAC by e times the codes per count of that window, which follow from the nominal DAC gain. Where
that offset exceeds half a band step, the next band up or down is taken and the offset is reduced by
one band step. The DAC is set to 32 plus the offset, and two counts of 128 clocks each correct it
once more. The first correction uses the nominal gain. The second uses the gain measured between the
two 128-clock counts, the codes moved over the count changed (a secant), because the ring's gain
changes with band and corner (the logic bench runs 0.50 and 0.68 % a code). The nominal 0.67 % is the
extracted ring's gain at band 8 (0.668, 0.645 and 0.699 % at tt, ss_hot and ff_cold, end-band bench). The secant is divided one bit a clock
and clamped to half and twice the nominal. A move under two codes, or a count that did not change the
other way, keeps the nominal gain. The target is rounded to the nearest code. The last code is kept
as the zero-detuning code (register ZCODE) and the last count as ZCOUNT. The arithmetic takes ten
clocks after each count, one operation a clock for the 175 MHz clock, and the secant twelve more
before the second correction. The division does not restore its remainder: the remainder's sign
chooses whether the count is added or subtracted next, so a step never waits for its own carry.

At band 15 a target above 63, or at band 0 a target below 0, by more than 7 codes after the 32-clock
count or 2 codes after a 128-clock count means that the forwarded clock lies outside every band, or
that there is none. The sequencer then parks the codes at band 15 and DAC 63, or at band 0 and DAC 0,
sets cal_fail, leaves lock low and waits in fail for a new start. Without a clock every count is 0,
so the band search ends at band 0 and the first count fails there.

The sampler's kept decision remembers the indices set before it, so a read could depend on the
direction from which the search arrived. Every index is therefore read after one clock at the index
one below it, so that each read has the same history. The read index is then held for ten clocks (80
output cycles), and the majority of the synchronised samp_q over the last eight decides, ties reading
1. The first kept sample is taken four output cycles after the index changed. Indices 0 and 32 are read
first and give the quadrant as shown below. The five code bits are then decided from bit 4 down,
each kept when its index reads 1, which finds the last index that reads 1 before the crossing. The
DAC is then moved one code down and that index read again. If it still reads 1, the crossing lies
nearer the next index, which is kept instead. The DAC returns to the zero-detuning code and
acquisition starts.

.. list-table:: Quadrant from indices 0 and 32
   :header-rows: 1

   * - Index 0 reads
     - Index 32 reads
     - samp_quad
   * - 1
     - 0
     - 0
   * - 1
     - 1
     - 1
   * - 0
     - 1
     - 2
   * - 0
     - 0
     - 3

The search assumes that the sampler's crossing moves later in the ring's phase as the index grows,
so that the index kept is the one where 1 turns to 0 as the index grows. The parameter INDEX_LATER
set to 0 searches the complemented index for a sampler built the other way. The crossings must be
in order across quadrant boundaries.

The integrator has two gears. In acquisition it updates every two clocks on the two synchronised
samp_q kept since the last update: two ones make a down update, none an up update, and one no update.
From the lock flag on it updates every eight clocks: more than four ones make a down update, fewer
than four an up update, and exactly four no update. samp_q high means that the ring runs ahead of the
crossing, so a majority of ones lowers the DAC. In acquisition each update moves the DAC by one LSB,
saturating at 0 and 63. The monitor windows restart when injection is enabled and run on through the
phase search and through an acquisition entry, so they are valid when acquisition starts. Lock is set
at the first update whose sign is opposite to the previous one once the two latest windows agree.
After 255 updates without lock the sequencer recalibrates from the band search.

From the lock flag on, through trim and tracking, each update adds or subtracts one from a 12-bit
accumulator whose top six bits are the DAC code, so 64 updates make one LSB. The fraction starts at
half an LSB. ready rises when trim has finished.

Loss of lock is a monitor window that does not count 63 to 65 in trim or tracking, or the rail flag.
rail is set after 64 consecutive updates that push outward at DAC code 0 or 63, and clears on an
update that pushes inward. After a loss lock and ready fall, trim stops, and the sequencer
recalibrates from the band search with injection held. With hold set it stays in tracking instead
and sets lock again when the two latest windows agree. A trim that the loss cut short then runs
again from its start, so ready always follows a finished trim. The flag that owes this trim is
cleared when lock is flagged from acquisition and when any trim ends, so a loss under hold after a
completed trim never starts one. The rail flag in acquisition ends in fail with cal_fail set,
injection held and the DAC at the rail.

Writing start moves the sequencer to the band search from any state. A step whose enable is cleared
takes its code from the preset registers. Without the band search the preset band is used, without
zero detuning the preset DAC code and without the phase search the preset phase index, and without
trim the codes stay as written. The
acquisition entry loads the preset band, DAC and phase and enters acquisition with inj_en high. The
phase search entry loads the preset band and DAC, takes that DAC code as the zero-detuning code and
enters the phase search with inj_en high. Start and both entries clear lock, ready and cal_fail.

Counter
-------

A 12-bit binary counter on ck_ref8 is converted to Gray code in a register, passed to clk through two
flops, converted back and registered, so a sample lags the reference by three clocks. Each window's
difference is registered a clock ahead of its use, so windows run from one delayed sample to the
next and a sample lags by four clocks there. A count is the
difference of two samples N logic clocks apart. In lock clk is f_in/16 and ck_ref8 is f_in/8, so a
window of N clocks counts 2N, and one count is 0.5/N of frequency. A count above 2N means that the
ring is slow. Each count is good to one.

.. list-table:: Counter constants (nominal DAC gain 0.67 % of f0 a code, band step 7.8 %)
   :header-rows: 1

   * - Window
     - Expected count
     - One count
     - DAC codes per count
     - Use
   * - 8 clocks
     - 16
     - 6.3 %
     -
     - band bits 3 and 2
   * - 16 clocks
     - 32
     - 3.1 %
     -
     - band bits 1 and 0
   * - 32 clocks
     - 64
     - 1.6 %
     - 2.33
     - zero detuning, first count, and the monitor windows (agree at 63 to 65)
   * - 128 clocks
     - 256
     - 0.39 %
     - 0.58
     - zero detuning, both corrections

The codes per count are 10^6 / (2N DAC_GAIN_PPM), kept in 1/64 code (149/64 and 37/64). Half a
band step is 5.8 codes and a band step 11.6 codes (BAND_STEP_PPM / DAC_GAIN_PPM). Both are
parameters of beiquad_logic, and DAC_GAIN_PPM may be set as low as 2500 to follow the ring's
measured gain.

Trim
----

The detector's selection and the meaning of det_q are those of quad_det. The logic takes a decision
as above = det_q xor det_swap, which is high when the selected duty or spacing exceeds its target.

.. list-table:: Detector selections
   :header-rows: 1

   * - det_sel
     - Pair
     - Trimmed code
   * - 0, 1, 2, 3
     - (ph0, low), (ph90, low), (ph180, low), (ph270, low)
     - duty of that phase
   * - 4, 5, 6
     - (ph0, ph90), (ph90, ph180), (ph180, ph270)
     - position of ph90, ph180, ph270
   * - 7
     - (ph270, ph0)
     - closing shift of ph90, ph180 and ph270

Each phase has a duty and a position, both counted in half steps, from which its codes follow. A
duty of d half steps moves the rising edge earlier by ceil(d/2) codes and the falling edge later by
floor(d/2) codes, so the duty grows by one edge step for each half step while the phase moves by at
most half an edge step. A
position of p half steps moves both edges later, the falling edge by floor(p/2) codes and the rising
edge by ceil(p/2) codes, so an odd value moves the rising edge alone. tu is 16 plus the rising edge's
earlier move and td 16 less the falling edge's later move, clamped to 0 and 31.

Duties are trimmed first, ph0 to ph270. The three spacings from ph0 follow, each moving the later
phase of its pair from the position at which the phase before it ended, so that spacing errors of
one sign do not add up against the search's range. Ph0 stays where it is. The fourth spacing
(ph270, ph0) is then searched as a shift s that moves ph90, ph180 and ph270 by a third, two thirds
and all of s, which shifts the three targets together and closes the fourth spacing. A decision
above target raises s, since a wide fourth spacing means the other three are narrow.

Every search is a binary search with det_swap low over its whole range, -32 to 31 half steps for a
duty and -16 to 15 for a position or the closing shift, in which each bit is kept when the trial
reads below target. It ends on the last value below target, and its last decision is the half-step
decision. A pair of one-bit decisions does not cancel the comparator's offset, so the offset is
measured as a code difference. It is the same for every selection, because the XOR and XNOR
averages always sum to the supply and the comparator sees one common mode. The first duty search and the first spacing search each run again
with det_swap high, over 32 half steps either side of the first result in six decisions, and the
difference between the two results is kept for searches of that kind (a duty, or a position and the
closing shift). Every other search runs once, and its result less that difference stands in for the
second result. The closing search decides the other way round, so the difference enters it with the
other sign. Each result lies half a step below its crossing, and the trimmed value is the mean of
the two crossings rounded to the nearest half step, a tie going down. The difference covers a
comparator offset of up to 16 half steps (7.5 degrees of spacing and 9.4 degrees of duty at 1.0 GHz
on the bench's edge model).

The logic has no time reference, so the filters' waits are counted in clocks at 87.5 MHz, the
fastest logic clock in lock, for a time constant of 86.4 ns (FILTER_TAU_PS), the slowest filter
(72 ns at ss, 125 °C) plus 20 %. The wait grows with the step of the decision, 1.4 τ for a half
step and 0.7 τ more for each doubling, since a later step moves the filter less. Two clocks are
added for the comparator's clock edge and the synchroniser. The second search's first trial is the
first search's result, and det_swap acts behind the filters, so it waits as for a half step.

.. list-table:: Trim decisions
   :header-rows: 1

   * - Step of the decision
     - Wait
     - Clocks a decision
   * - 1 half step
     - 1.4 τ
     - 14
   * - 2 half steps
     - 2.1 τ
     - 19
   * - 4 half steps
     - 2.8 τ
     - 25
   * - 8 half steps
     - 3.5 τ
     - 30
   * - 16 half steps
     - 4.2 τ
     - 35
   * - 32 half steps
     - 4.9 τ
     - 41

During a wait the codes of the next trial for either decision are formed in five registered stages
(the trial, the two halves of its closing shares, each phase's duty and position, the codes), so a
decision only selects them and the codes change on its own edge. After each search the mean, its
shares and the moved positions take four clocks, the update one, and the next search's first codes
six. A duty search then takes 175 clocks, a spacing search or the closing search 134, and each
search that measures the offset 137 more. From the lock flag to ready trim takes 1519 clocks
(``make logic``, model, commit d09fde7). Trim stops on a loss of lock and leaves the codes where they were.

Start-up time
-------------

In lock the clock is 62.5 MHz at 1.0 GHz and 87.5 MHz at 1.4 GHz. The bias wait runs on the
free-running ring at band 8 and the band search on the bands it tries, 40 to 70 MHz, so the times
before the lock flag follow the lock clock only to about 20 %. The logic bench's start cases give
the times below from the release of reset, each the later of Verilator and Icarus (``make logic``,
model, with the comparator offset of 3 degrees, commit d09fde7).

.. list-table:: Start-up from reset
   :header-rows: 1

   * - Input
     - Lock flag
     - ready
   * - 1.0 GHz
     - 9.30 µs of 10
     - 33.60 µs of 40
   * - 1.2 GHz
     - 7.67 µs of 10
     - 27.92 µs of 40
   * - 1.4 GHz
     - 6.81 µs of 10
     - 24.17 µs of 40

The model bench runs this logic through d_cosim around the ring fitted to each corner's schematic block runs.
Worst of 1.0, 1.2 and 1.4 GHz, reset to the lock flag takes 8.86 µs at tt, 8.85 µs at ss_hot and 8.54 µs at
ff_cold, and reset to the end of trim 35.55, 35.54 and 35.23 µs, each at 1.0 GHz (``make model-bench``, whole
CI run of 9d57bc8, model figures, with the logic of that commit, before the offset was measured once a kind
and before the pipelining).

Timing
------

``make sta`` (flow/sta.sh) reads rtl/ into Yosys with read_slang, maps carries to Kogge-Stone
prefixes and the logic onto sky130_fd_sc_hd with ABC sized for a drive and a load, and times the
netlist in OpenSTA on the kit's ss_100C_1v60 Liberty with flow/beiquad_logic.sdc. clk is constrained
at 175 MHz and ck_ref8 at 200 MHz, with a 5 % late derate, ideal clocks and the Liberty's small wire
load. The Gray count's crossing is bounded to one ck_ref8 period, and the asynchronous inputs, the
register port's held lines and the outputs to the analog blocks are false paths. ABC is kept off the
maj3, or3 and or4 cells, whose delays at this corner (0.7 to 1.6 ns) its mapping underrates. The
synchronised resets reach every flop unbuffered until the flow builds their trees, so their recovery
is printed apart and left out of the setup figure.

.. list-table:: Pre-layout timing at ss_100C_1v60, 175 MHz, 5 % derate (``make sta``, commit 12d2eab)
   :header-rows: 1

   * - Figure
     - Value
   * - worst setup slack
     - 0.161 ns
   * - worst hold slack
     - 0.656 ns
   * - cells, of which flops
     - 7063, 1359

Every operation that acts once a decision or a count is a single step between registers, formed
during a filter wait or a count's pipeline: trim's candidates, its offset estimate and the mean's
shares, the secant's operands and each divide step, zero detuning's products in three slices, the
counter's spans, the integrator's thresholds for either next sample, the sampler's next index and
the sequencer's requests. The margin is small and moves by a few tenths of a nanosecond from one ABC
mapping to the next, so the stock OpenROAD flow with placement, resizing and buffering, which follows
with its own issue, must confirm it.

Register port
-------------

The port is a four-phase handshake. The host sets reg_we, reg_addr and reg_wdata, then raises
reg_req, and holds all of them until it sees reg_ack. The logic synchronises reg_req, performs the
access on the next clock and raises reg_ack with reg_rdata valid. The host then drops reg_req, and
the logic drops reg_ack once it sees reg_req low. An access takes about three logic clocks, and
dropping the acknowledge three more. Start and the entries act a clock after their write, once the
presets written with them are in place. reg_we, reg_addr and reg_wdata are sampled without
synchronisers because the protocol holds them stable, so they are false paths for timing.

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Contents
   * - 0x0
     - CTRL
     - rw
     - bit 0 start (strobe, reads 0), 1 hold, 2 band search enable, 3 zero-detuning enable, 4 phase
       search enable, 5 trim enable, reset 0x3C
   * - 0x1
     - STATUS
     - ro
     - bit 0 lock, 1 ready, 2 cal_fail, 3 rail, 4 inj_en, 7:5 sequencer state
   * - 0x2
     - BAND
     - rw
     - write sets the preset band (reset 8), read gives the live band
   * - 0x3
     - DAC
     - rw
     - write sets the preset DAC code (reset 32), read gives the live code
   * - 0x4
     - ENTRY
     - wo
     - bit 0 enters acquisition from the preset band, DAC and phase, bit 1 (with bit 0 clear) enters the
       phase search from the preset band and DAC, strobes that read 0
   * - 0x5
     - PHASE
     - rw
     - write sets the preset phase index 32 samp_quad + samp_code (reset 16), read gives the live index
   * - 0x6
     - OFF
     - rw
     - off[3:0], reset 8
   * - 0x7
     - SEL
     - rw
     - 2:0 det_sel, 3 det_swap, writes ignored while trim runs, read bit 4 trim running
   * - 0x8
     - ZCODE
     - ro
     - zero-detuning code of the last calibration, or the preset DAC code of an entry
   * - 0x9, 0xA
     - ZCOUNT_LOW, ZCOUNT_HIGH
     - ro
     - the last zero-detuning count, bits 7:0 and 11:8 (256 at zero detuning after a 128-clock count)
   * - 0xB
     - COUNT
     - ro
     - latest monitor window count (64 in lock), 255 when above
   * - 0xC
     - FRAC
     - ro
     - tracking fraction, 6 bits
   * - 0xD
     - INDEX
     - rw
     - index of the entry that DATA reaches, 4 bits
   * - 0xE
     - DATA
     - rw
     - the indexed entry below
   * - 0xF
     - INPUTS
     - ro
     - bit 0 samp_q, bit 1 det_q, after their synchronisers

.. list-table:: Entries reached through INDEX and DATA
   :header-rows: 1

   * - INDEX
     - Access
     - Contents
   * - 0 to 3
     - rw
     - tu of ph0, ph90, ph180, ph270 (5 bits)
   * - 4 to 7
     - rw
     - td of ph0, ph90, ph180, ph270 (5 bits)
   * - 8 to 11
     - ro
     - duty of ph0 to ph270 from the last trim, signed half steps
   * - 12 to 14
     - ro
     - position of ph90, ph180, ph270 against ph0 from the last trim, closing shift included, signed half steps
   * - 15
     - ro
     - closing shift, signed half steps

Writes to the trim codes while trim runs are overwritten by its next trial.

Co-simulation
-------------

The wrapper benches/cosim/beiquad_cosim.v runs the logic inside ngspice through d_cosim and Verilator
(``ngspice vlnggen -- --timing``). It is built by benches/cosim/build.sh into
build/cosim/beiquad_cosim.so. d_cosim maps the first node of a bracketed list to the MSB of the
Verilog vector and takes the ports in the order of Verilator's generated header, which groups them
by storage size (up to 8, 16, 32 and 64 bits) before declaration order. The shim reads an output bit
through an int shift, so it loses every bit above 31 of one vector. The outputs are therefore split into
four vectors, and port_out comes first in the d_cosim output list, then code_out, tu_out and td_out.

.. list-table:: Vectors
   :header-rows: 1

   * - Vector
     - Nodes, first to last
   * - analog_in[23:0]
     - clk ck_ref8 samp_q det_q rst_n, entry 1..0, preset band 3..0, preset DAC 5..0, preset phase
       index 6..0
   * - port_out[8:0]
     - reg_ack, reg_rdata 7..0
   * - code_out[27:0]
     - done lock ready cal_fail rail finish inj_en, band 3..0, dac 5..0, det_sel 2..0, det_swap,
       samp_quad 1..0, samp_code 4..0
   * - tu_out[19:0]
     - tu3 4..0, tu2 4..0, tu1 4..0, tu0 4..0
   * - td_out[19:0]
     - td3 4..0, td2 4..0, td1 4..0, td0 4..0

Every bit of the five-bit trims reaches the phase buffers. off[3:0] is not
brought out, because no analog block uses it. finish rises once lock has been high for 13 logic
clocks (104 output cycles) after done, so a deck can end its run there.

.. list-table:: Entries of the wrapper
   :header-rows: 1

   * - entry
     - Start
     - done
   * - 0
     - the whole sequence from the bias wait, on the deck's clock and reset
     - 0.6 ns
   * - 1
     - acquisition from the preset band, DAC and phase index, inj_en high
     - about seven clk cycles (81 ns at 87.5 MHz)
   * - 2
     - phase search from the preset band and DAC, inj_en high
     - about seven clk cycles

The wrapper pulls the logic's reset low at 0.05 ns and releases it at 0.6 ns, so both clock domains
see an edge on it in either simulator. For entry 0 it then hands the logic to clk and to rst_n from
the deck. For entries 1 and 2 it clocks the logic with its own 0.2 ns clock, writes BAND, DAC and
PHASE, hands the clock back to clk, waits four clk cycles and writes ENTRY on clk, because the first
monitor window starts on that write and a sample still in flight from the fast clock would make it
count short. done rises with the acknowledge. Until done the wrapper holds code_out at the preset
band, DAC and phase index, with inj_en high for entries 1 and 2, det_sel and det_swap at 0 and the
status bits low, tu_out and td_out at 16 on every code and port_out at 0. rst_n from the deck is
ignored until done and must then be high.

d_cosim drives every output to 0 at the DC operating point and until its first accepted time step
plus its delay, whatever the wrapper does. A deck must therefore select each code that drives an
analog block with done (preset while done is low), using XSPICE gates with explicit delays.

Verification
------------

tb/beiquad_logic_tb.sv closes the logic's loops around a model of the analog side, and
benches/logic.py runs it as the sign-off bench logic (``make logic``, and after pytest in
``make test``). The bench runs in Verilator and again in Icarus, where an unknown output can show.
Both runs count every failed check, a case that fails stays in the printed list as a miss, and the
figures are failures, cases and outband_clean. The same Icarus build then runs the reset test, which
prints reset_unknown, and a test of the model's own arithmetic, which pytest runs as well. The
figures are model figures. The bench is cycle-based, so no process corner bears on it.

The ring is a divide-by-two Adler oscillator in the phase domain. With injection enabled its phase
against half the input's follows theta' = 2 pi f0 - pi fin - 2 pi f0 L sin 2 theta, and with inj_en
low it runs free. clk is the ring output divided by eight and ck_ref8 the forwarded clock divided by
eight, both made as clocks in simulated time from the model's phases. The sampler's kept decision
is the sign of theta, folded into half a turn, against the crossing of the selected phase index.
det_q comes from a linear model of each phase's rising and falling edges in the tu and td codes,
through a first-order filter, with the comparator's offset and the swap turning the error round.
The parameters are nominal typical values, not fitted to any corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - f0 at band 8, DAC 32
     - 600 MHz, 7 % more a band
   * - DAC gain
     - 0.67 % of f0 a code
   * - one-sided locking range L
     - 8 % of f0
   * - sampler phase index step
     - 360/128 degrees of theta
   * - tu, td step
     - 4.1 ps and 4.4 ps earlier a code, with 0.84 ps and 1.17 ps on the other edge
   * - untrimmed edge errors
     - spacings up to 5.0 degrees and duties up to 3.0 % at 1.4 GHz
   * - detector filter, comparator offset
     - 54 ns, 3 degrees, so that a missing swap state breaks the trim checks

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - start at 1.0, 1.2 and 1.4 GHz, and midway between two band centres
     - from reset, lock within 10 us and ready within 40 us; the band nearest the input; the
       zero-detuning code and the final DAC within 2 codes of the model's; the phase index within 2
       of the model's crossing; trim codes within 2 of the model's ideal codes; quadrature error at
       most 2.5 degrees and duty error at most 1.5 % by the edge model; lock, DAC and phase held for
       4 us more
   * - above and below every band, and no clock
     - cal_fail within 40 us, no lock flag at any time, the codes parked at band 15 or 0 and held
   * - forwarded clock lost in tracking
     - lock drops once and is not set again, then cal_fail within 40 us with the codes at band 0
       and injection held
   * - start after cal_fail
     - the sequencer waits in cal_fail once a clock arrives, and a start then calibrates to ready
   * - loss of lock, and loss during trim
     - an input step of 10 % (9 % during trim) drops lock within 5 us; ready again within 40 us,
       with the start checks at the new input
   * - hold set, loss during trim
     - lock returns with the input, and ready only with quadrature and duty within their limits
   * - tracking step
     - an input step of 0.8 % is followed by the tracking gear with no loss of lock or cycle slip
   * - hold register
     - with hold set, a loss of lock keeps the band, DAC and injection; lock returns with the input
   * - rail in tracking
     - after an acquisition entry near DAC 63, an input ramp that the tracking gear follows ends
       with the rail flag while still injection-locked, and a recalibration to ready
   * - rail in acquisition
     - an acquisition entry whose zero detuning lies beyond DAC 63, inside the locking range, ends
       with the rail flag in cal_fail with injection held, the DAC at 63 and no lock flag
   * - phase search entry
     - the entry from a preset band and DAC reaches ready with the start checks
   * - reset in calibration
     - a reset in the band search and another once locked return every code to its reset value at
       once; the start after it meets the start checks
   * - DAC gain 0.50 and 0.68 %
     - the ring's gain set apart from the logic's nominal, inputs swept over a band; zero detuning
       within 1.6 codes of the model's at every input
   * - hold after a recalibration
     - a loss during trim recalibrates to ready; a later loss under hold returns lock without a trim
   * - acquisition gear
     - an entry 9 codes from the crossing steps every two clocks and settles within 2 codes; a 4-code
       step in tracking gives the tracking bandwidth
   * - synchronisers
     - samp_q, det_q and the Gray count reach the logic exactly two clocks late, and reg_ack rises
       three clock edges after reg_req

Every case also counts unknown outputs, which Icarus alone can show. The reset test asserts reset
from time zero, releases it after 1 us and runs to ready at 1.2 GHz, and reset_unknown counts the
output bits that were unknown at any sample from the assertion on.

Planted slips are patches applied to a copy of the logic. The integrator's sign inverted is the
sign-off's own logic fault, and every case that locks then misses. ``make logic-faults``
(benches/logic_faults.py) applies each of the others, runs the bench in Verilator and requires a
missed case.

.. list-table:: Planted slips and the cases that catch them (``make logic-faults``, model)
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - logic_one_flop_synchroniser
     - one flop in every synchroniser
     - synchronisers
   * - logic_rail_after_63
     - rail after 63 outward updates
     - rail in acquisition
   * - logic_missing_swap_state
     - no search with det_swap high
     - every start and recalibration case
   * - logic_injection_at_rail_fail
     - inj_en left high at a rail failure
     - rail in acquisition
   * - logic_dac_not_parked
     - DAC not parked beyond an end band
     - above and below every band, no clock, clock lost
   * - logic_hold_retrim
     - trim_owed never cleared
     - hold after a recalibration
