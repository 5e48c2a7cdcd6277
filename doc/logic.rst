Logic
=====

beiquad_logic runs on clk, the 0° phase divided by eight (62.5 to 87.5 MHz in lock, at most 175 MHz
over all codes). It counts the received clock against its own clock, steers the ring's DAC from the
sampler's decisions, flags lock and loss of lock, and holds the codes and a small register block. The
only logic on ck_ref8 is the reference side of the frequency counter. rst_n is asserted
asynchronously and released through a two-flop synchroniser in each clock domain, and samp_q, det_q
and the register request each pass two flops before use.

Band search, band refinement, centring and trim are stubs in this version. After reset the codes
stay at their reset values (band 8, DAC 32, every trim 8, offset 8, sampler phase index 8), the stubbed steps take one clock
each, and after lock the sequencer passes straight through centring and trim to tracking. No
cal_fail comes from a band search, and the WIDTH register reads 0.

The band search and refinement, when built, hold both injection gates at their bias level and decide
by counts alone. With injection on, the ring locks in any band within its locking range of the input,
the counts agree, and an untrimmed sampler would choose the band.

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
   * - samp_q, det_q
     - in
     - sampler and detector decisions (samp_q = 1 when the ring runs ahead of the sampler's crossing)
   * - band[3:0], dac[5:0]
     - out
     - ring codes, reset 8 and 32
   * - tu[15:0], td[15:0]
     - out
     - pull-up and pull-down trims, phase k in bits 4k+3..4k, reset 8 each
   * - off[3:0]
     - out
     - sampler offset trim, reset 8
   * - det_sel[2:0], det_swap
     - out
     - detector selection, reset 0
   * - samp_quad[1:0], samp_code[4:0]
     - out
     - sampler phase index 32 samp_quad + samp_code, reset quadrant 0, code 16
   * - lock, ready, cal_fail, rail
     - out
     - status
   * - reg_req, reg_we, reg_addr[3:0], reg_wdata[7:0]
     - in
     - register request from a host on any clock
   * - reg_ack, reg_rdata[7:0]
     - out
     - register acknowledge and read data

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Action
   * - bias
     - 0
     - waits 64 clocks after reset for the bias to settle
   * - search
     - 1
     - stub; parks the DAC at 32 when search is enabled, keeps the band
   * - refine
     - 2
     - stub; restarts the counter windows and the decision phase
   * - acquire
     - 3
     - DAC moves one LSB per update until lock
   * - centre
     - 4
     - stub, one clock
   * - trim
     - 5
     - stub, one clock
   * - track
     - 6
     - DAC moves in 1/64 LSB steps, ready follows lock
   * - fail
     - 7
     - cal_fail set, waits for start or an acquisition entry

Writing start moves the sequencer to search from any state, and an acquisition entry moves it to
acquire with the preset band and DAC codes. Both clear lock, ready and cal_fail. The sampler's phase
comes from the PHASE register in every state, because the phase search is not built yet.

Frequency counter
-----------------

A 9-bit binary counter on ck_ref8 is converted to Gray code in a register, passed to clk through two
flops, converted back and registered. Every 32 logic clocks the difference from the previous sample
is taken as the window count, and the two latest counts are kept. In lock a window counts 64
(clk = f_ring/8, ck_ref8 = f_in/8, f_in = 2 f_ring), so one count is 1.6 % of frequency, and a count
above 64 means that the ring is slow. The windows run freely. Entry to acquisition restarts them, so
the first window after the restart is a full one.

A window agrees when it counts 63 to 65. The two latest windows agree when both do and both started
after the last restart.

Integrator
----------

The synchronised sampler decisions are summed over eight clocks. More than four ones make a down
update, fewer than four an up update, and exactly four no update. A down update lowers the DAC
because samp_q = 1 means that the ring runs ahead of the sampler's crossing.

In acquisition each update moves the DAC by one LSB, saturating at 0 and 63. Lock is set at the first
update whose sign is opposite to the previous update's, once the two latest windows agree. The
tracking gear adds each update to a 12-bit accumulator whose top six bits are the DAC code, so 64
updates make one LSB. The fraction starts at half an LSB on entry to tracking. Both gears update
every eight clocks. The acquisition gear runs only before the lock flag.

Loss of lock
------------

In tracking, lock is lost on a window that does not count 63 to 65, or on the rail flag. rail is set
after 64 consecutive updates that push outward at DAC code 0 or 63, and clears on an update that
pushes inward. After a loss the sequencer recalibrates from search unless hold is set, in which case
it stays in tracking and sets lock again when the two latest windows agree. The rail flag in
acquisition ends in fail with cal_fail set and the codes parked at the rail.

Register port
-------------

The port is a four-phase handshake. The host sets reg_we, reg_addr and reg_wdata, then raises
reg_req, and holds all of them until it sees reg_ack. The logic synchronises reg_req, performs the
access on the next clock and raises reg_ack with reg_rdata valid. The host then drops reg_req, and
the logic drops reg_ack once it sees reg_req low. An access takes about three logic clocks, and
dropping the acknowledge three more. reg_we, reg_addr and reg_wdata are sampled without
synchronisers because the protocol holds them stable, so they are false paths for timing.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Contents
   * - 0x0
     - CTRL
     - rw
     - bit 0 start (strobe, reads 0), 1 hold, 2 search enable, 3 centring enable, 4 trim enable;
       reset 0x1C
   * - 0x1
     - STATUS
     - ro
     - bit 0 lock, 1 ready, 2 cal_fail, 3 rail, 6:4 sequencer state, 7 det_q
   * - 0x2
     - BAND
     - rw
     - write sets the preset band, read gives the live band; preset reset 8
   * - 0x3
     - DAC
     - rw
     - write sets the preset DAC code, read gives the live code; preset reset 32
   * - 0x4
     - ENTRY
     - wo
     - bit 0 loads the preset band and DAC and enters acquisition (strobe)
   * - 0x5, 0x6
     - TU_LOW, TU_HIGH
     - rw
     - tu[7:0], tu[15:8]
   * - 0x7, 0x8
     - TD_LOW, TD_HIGH
     - rw
     - td[7:0], td[15:8]
   * - 0x9
     - OFF
     - rw
     - off[3:0]
   * - 0xA
     - SEL
     - rw
     - 2:0 det_sel, 3 det_swap
   * - 0xB
     - WIDTH
     - ro
     - locking-range width from centring, in DAC LSB (0 while centring is a stub)
   * - 0xC
     - COUNT
     - ro
     - latest window count, 255 when above
   * - 0xD
     - FRAC
     - ro
     - tracking fraction, 6 bits
   * - 0xE
     - PHASE
     - rw
     - 6:5 samp_quad, 4:0 samp_code; reset 0x10
   * - 0xF
     - 
     - ro
     - reads 0

Co-simulation
-------------

The testbench wrapper benches/cosim/beiquad_cosim.v runs the logic inside ngspice through d_cosim
and Verilator (``ngspice vlnggen -- --timing``). It is built by benches/cosim/build.sh into
build/cosim/beiquad_cosim.so. d_cosim maps the first node of a bracketed list to the MSB of the
Verilog vector. It takes the ports in the order of Verilator's generated header, which groups them
by storage size (up to 8, 16, 32 and 64 bits) before declaration order. Ports wider than 32 bits are
handled wrongly by the shim, so the outputs are split into three vectors.

.. list-table::
   :header-rows: 1

   * - Vector
     - Nodes, first to last
   * - analog_in[21:0]
     - clk ck_ref8 samp_q det_q rst_n, preset band 3..0, preset DAC 5..0, preset phase index 6..0
   * - port_out[8:0]
     - reg_ack, reg_rdata 7..0
   * - code_out[26:0]
     - done lock ready cal_fail rail finish, band 3..0, dac 5..0, det_sel 2..0, det_swap,
       samp_quad 1..0, samp_code 4..0
   * - trim_out[31:0]
     - tu 15..0, td 15..0

port_out comes first in the d_cosim output list, then code_out and trim_out. off[3:0] is not
brought out, because no analog block uses it. finish is a testbench output that rises once lock has
been high for 13 logic clocks (104 output cycles), so a deck can end its run there. Until done rises
the wrapper holds its code outputs at the preset band, DAC and phase index and at the reset values of
every other code, and holds the status and port bits at 0. Meanwhile it clocks the logic with its
own 0.2 ns clock, resets it and writes BAND, DAC and PHASE through the four-phase port. It then hands the logic clock
back to clk, waits four clk cycles and writes ENTRY. done rises with the acknowledge, about seven
clk cycles after time zero (74 ns at 87.5 MHz), and from then on the logic's own outputs pass
through. They equal the presets at that moment. rst_n from the deck is ignored until done and must
be high.

d_cosim drives every output to 0 at the DC operating point and until its first accepted time step
plus its delay, whatever the wrapper does. A deck must therefore select each code that drives an
analog block with done (preset while done is low), using XSPICE gates with explicit delays. done is
0 at the operating point, so the presets reach the analog blocks from the start.

Verification
------------

tb/run.sh runs tb/beiquad_logic_tb.sv in Icarus and in Verilator against a stand-in ring that is
pulled to half the input frequency inside an 8 % locking range. It checks the reset codes with no
unknown output, lock and ready from reset (144 clocks), a register write and read back, acquisition
entry from presets 4 LSB off, the tracking gear's rate, loss of lock and recalibration with the input
12 % off, and cal_fail at the rail with the input beyond the DAC span, as well as the PHASE register's
reset value, write and read back. Each simulator prints ``failures = 0``. With the integrator's sign
inverted nine checks fail.

benches/loop_behavioural.sp closes the loop around the co-simulated logic with a phase-domain
divide-by-two Adler ring (0.41 % per LSB, L = 8 %), a sampler that reads 1 while the ring runs ahead
of its locked phase, read at the ck_ref8 rate, and ideal clocks. Entered in acquisition 4 LSB below the centre with a 30° phase error at 1.4 GHz, it sets lock
at 903 ns and ready at 937 ns and ends at DAC 33 (centre 32.4) with the phase held. It runs in about
one second. With the integrator's sign inverted the DAC runs to 6 and the ring slips.
