=============================
Lair-rx logic and registers
=============================

1 Design
========

The lane logic (rx_logic) takes the 64-bit word and the eight error bits from the capture flops, retimes them into one 128-bit word a cycle of the 125 MHz clock, and runs the training engines, the PRBS generator and checker and the register block on that clock. The engines drive the analog codes (TRIM, GHF, GLF, H1, DLEV and the offset codes OFSE, OFSO and OFSR) and the termination comparator's TRIMEN and CMPCLK. Firmware sequences them through the register bus.

The modules and their clocks are listed in the following table. Latency is counted from the data input to the engine's compare, in clk_slow cycles.

.. list-table::
   :header-rows: 1
   :widths: 18 22 15 45

   * - Module
     - Clock
     - Latency
     - Function
   * - word_retime
     - clk_ph4, clk_word, clk_slow
     - 1
     - bits 0 to 31 on PH4, bits 32 to 63 on the next PH0, then the 128-bit word
   * - lms_engine
     - clk_slow
     - 2
     - sign-sign LMS on H1 and DLEV
   * - ctle_search
     - clk_slow
     - 2
     - GHF search by the inner eye edge, through lms_engine
   * - offset_engine
     - clk_slow
     - 2
     - offset calibration of the even, odd and error decisions
   * - trim_engine
     - clk_slow
     - 
     - termination trim against the replica comparator
   * - prbs_gen
     - clk_slow
     - 
     - PRBS7 or PRBS31, 128 bits a cycle, for loopback
   * - prbs_check
     - clk_slow
     - 2
     - self-synchronising PRBS7 or PRBS31 checker
   * - regs
     - clk_slow
     - 
     - register block, code registers and engine starts
   * - rx_logic
     - 
     - 
     - top level and reset synchroniser

2 Ports and clocks
==================

The ports of rx_logic are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Direction
     - Width
     - Function
   * - clk_word
     - in
     - 1
     - PH0, 250 MHz
   * - clk_ph4
     - in
     - 1
     - PH4, 250 MHz, half a period after PH0
   * - clk_slow
     - in
     - 1
     - 125 MHz, rising with every other PH0 rising edge
   * - rst_n
     - in
     - 1
     - reset, active low, asynchronous assertion
   * - data
     - in
     - 64
     - DATA[63:0], bit 0 oldest in time
   * - err
     - in
     - 8
     - ERR[7:0], ERR[p] is the error decision for data bit 8p (1 when the summer output is above DLEV)
   * - cmp
     - in
     - 1
     - replica comparator, 1 asks for a higher TRIM
   * - reg_addr
     - in
     - 8
     - byte address, word aligned
   * - reg_wr
     - in
     - 1
     - write strobe, one clk_slow cycle
   * - reg_wdata
     - in
     - 32
     - write data
   * - reg_rd
     - in
     - 1
     - read strobe, one clk_slow cycle
   * - reg_rdata
     - out
     - 32
     - read data, registered, valid the cycle after reg_rd and held until the next read
   * - trim
     - out
     - 6
     - TRIM[5:0]
   * - trimen
     - out
     - 1
     - TRIMEN, replica and RREF copies on
   * - cmpclk
     - out
     - 1
     - CMPCLK, the comparator decides on its rising edge
   * - ghf, glf
     - out
     - 4, 3
     - GHF[3:0], GLF[2:0]
   * - h1, dlev
     - out
     - 6, 6
     - H1[5:0], DLEV[5:0]
   * - ofse, ofso, ofsr
     - out
     - 7, 7, 7
     - OFSE[6:0], OFSO[6:0], OFSR[6:0], offset codes of the even, odd and error decisions, bit 6 the sign
   * - word
     - out
     - 128
     - retimed word on clk_slow, the older 64-bit word in bits 63 to 0
   * - word_errors
     - out
     - 16
     - error bits of that word, bit j for word bit 8j

Every code is a flop output of the register block. The cmp input passes a two-flop synchroniser, and data and err are sampled on PH4 and PH0 only. The PH4 to PH0 and PH0 to clk_slow transfers are synchronous, because the three clocks come from one divider chain.

3 Register map
==============

The registers are 32 bits wide at byte addresses. Unused bits read 0 and unlisted addresses read 0. A write takes effect at the clk_slow rising edge with reg_wr high, and a bus write to a code register wins over an engine update in the same cycle. The map is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 18 12 62

   * - Address
     - Name
     - Access
     - Fields (reset value)
   * - 0x00
     - ID
     - RO
     - 0x4C520001
   * - 0x04
     - CONTROL
     - W
     - bit 0 TRIM_START, bit 1 CTLE_START, bit 2 LMS_START, bit 3 PRBS_START, bit 4 OFS_START; self-clearing, reads 0
   * - 0x08
     - STATUS
     - RO
     - see section 3.1
   * - 0x0C
     - TRIM
     - RW
     - [5:0] TRIM (32)
   * - 0x10
     - CTLE
     - RW
     - [3:0] GHF (8), [6:4] GLF (4)
   * - 0x14
     - H1
     - RW
     - [5:0] H1 (32)
   * - 0x18
     - DLEV
     - RW
     - [5:0] DLEV (32)
   * - 0x1C
     - TRIM_TIMEOUT
     - RW
     - [15:0] clk_slow cycles (1000)
   * - 0x20
     - CTLE_TIMEOUT
     - RW
     - [19:0] clk_slow cycles (24576)
   * - 0x24
     - LMS_TIMEOUT
     - RW
     - [19:0] clk_slow cycles (8192)
   * - 0x28
     - PRBS_TIMEOUT
     - RW
     - [15:0] clk_slow cycles (4096)
   * - 0x2C
     - LMS_CONFIG
     - RW
     - [15:0] updates a run (8192), [19:16] H1 step shift (4), [23:20] DLEV step shift (4), bit 24 H1 enable (1), bit 25 DLEV enable (1)
   * - 0x30
     - CTLE_CONFIG
     - RW
     - [3:0], [7:4], [11:8], [15:12] GHF candidates 0 to 3 (3, 7, 11, 15), [23:16] blanking count in clk_slow cycles (12)
   * - 0x34
     - CTLE_STEP
     - RW
     - [15:0] clk_slow cycles judged in one bisection step (512)
   * - 0x38
     - CTLE_RESULT
     - RO
     - [3:0] best GHF, [9:4] its edge as a DLEV code, bit 10 closed
   * - 0x3C
     - CTLE_EDGES
     - RO
     - [5:0], [13:8], [21:16], [29:24] edge of candidates 0 to 3
   * - 0x40
     - PRBS_CONFIG
     - RW
     - bit 0 pattern (0 PRBS7, 1 PRBS31), bit 1 loopback, [31:16] injected errors per 2^16 bits in loopback (0)
   * - 0x44
     - PRBS_LENGTH
     - RW
     - [15:0] clk_slow cycles checked after lock (2048)
   * - 0x48
     - PRBS_ERRORS
     - RO
     - [31:0] bit errors since lock, saturating
   * - 0x4C
     - PRBS_BITS
     - RO
     - [31:0] bits checked since lock, saturating
   * - 0x50
     - CYCLES
     - RO
     - [31:0] 250 MHz word clocks since reset release, wrapping
   * - 0x54
     - OFSE
     - RW
     - [6:0] even offset code, bit 6 the sign (0)
   * - 0x58
     - OFSO
     - RW
     - [6:0] odd offset code, bit 6 the sign (0)
   * - 0x5C
     - OFSR
     - RW
     - [6:0] error offset code, bit 6 the sign (0)
   * - 0x60
     - OFS_TIMEOUT
     - RW
     - [15:0] clk_slow cycles (3000)
   * - 0x64
     - OFS_CONFIG
     - RW
     - [7:0] clk_slow cycles judged at each code (8)
   * - 0x68
     - OFS_RESULT
     - RO
     - bit 0 even, bit 1 odd, bit 2 error decision calibrated in the last run

The LMS_CONFIG reset value is 0x03442000 and the CTLE_CONFIG reset value is 0x000CFB73.

3.1 STATUS
----------

The STATUS bits are given in the following table. Each engine clears its own DONE and TIMEOUT and sets BUSY at the write edge of its start bit, so a STATUS read issued in the next cycle already shows the new run.

.. list-table::
   :header-rows: 1
   :widths: 10 25 65

   * - Bit
     - Name
     - Set when
   * - 0
     - TRIM_DONE
     - the trim engine ended on its rule
   * - 1
     - TRIM_TIMEOUT
     - TRIM_TIMEOUT cycles passed first
   * - 2
     - CTLE_DONE
     - the CTLE search ended with every candidate judged
   * - 3
     - CTLE_TIMEOUT
     - CTLE_TIMEOUT cycles passed first
   * - 4
     - LMS_DONE
     - the LMS engine ran its updates
   * - 5
     - LMS_TIMEOUT
     - LMS_TIMEOUT cycles passed first
   * - 6
     - PRBS_DONE
     - PRBS_LENGTH cycles were checked after lock
   * - 7
     - PRBS_TIMEOUT
     - no lock within PRBS_TIMEOUT cycles
   * - 8 to 11
     - TRIM_BUSY, CTLE_BUSY, LMS_BUSY, PRBS_BUSY
     - the engine is running
   * - 12
     - PRBS_LOCK
     - the checker has locked in this run
   * - 13
     - CTLE_CLOSED
     - the last search found its best edge at code 0
   * - 14
     - OFS_DONE
     - the offset engine calibrated all three decisions
   * - 15
     - OFS_TIMEOUT
     - OFS_TIMEOUT cycles passed first
   * - 16
     - OFS_BUSY
     - the offset engine is running

4 Engines
=========

Every engine starts on its CONTROL bit, whatever it is doing, and counts its time-out from that edge. A time-out stops the engine and leaves its codes where they are.

4.1 Offset calibration
----------------------

Offset calibration runs first in training, while the far end holds electrical idle, so every decision sees only its own offset. Training must not start until VCC, VDD and IREF have been within range for 100 us, because the offset DACs' bias loop has no start-up device and comes up on leakage alone, slowest at ss_cold, where it took 40.6 us (README, section 1.1). At its start the engine writes H1 and DLEV to 0, GHF to CTLE_CONFIG candidate 0, GLF to 7 and the three offset codes to 0. It then repeats one step until its rule ends it. A step writes the codes, discards the CTLE_CONFIG blanking count of cycles and sums each decision's bits over the OFS_CONFIG window (64 even bits, 64 odd bits and 16 error bits a cycle). A decision reads 1 when more than half of its bits are 1, and a tie reads 0. Its code then steps by one toward zero offset, down after a reading of 1 and up after a reading of 0, clamped at -63 and +63. A positive code raises the decision's input, so it moves the decision toward 1.

A decision is calibrated when its reading has changed twice. Its code is then set to the mean of the two codes at which the reading changed, with a half rounded up (toward +63). A latch that leans toward its previous decision changes its reading at the upper edge of its hysteresis band on the way up and at the lower edge on the way down, so the mean lies in the middle of the band rather than at one edge. The even and odd decisions are calibrated together and the error decision after both, because the error stage samples the even summer output and so sees OFSE too. OFS_DONE is set when the error decision is calibrated, and OFS_RESULT shows which decisions were.

With the reset settings a step takes 23 cycles (1 to write, 13 of blanking and 9 of judging). A decision beyond the DAC's reach never changes its reading, so its code holds at a clamp until OFS_TIMEOUT, which then leaves every code where it is. The reset time-out of 3000 cycles (6,000 word clocks) allows 130 steps in all, for example 49 for data decisions 40 codes out and 70 for an error decision 60 codes out, each with a band of 6 codes.

The offset codes are sign and magnitude, bit 6 the sign (1 for negative) and bits 5 to 0 the magnitude. The engine always writes 0 as +0 (0x00). A -0 (0x40) written by the bus is held and read back as written. At either zero the DAC's cells are off and only its bleeder, about 1% of a step, flows on the side that the sign selects, so +0 and -0 lie about 2% of a step apart. One step is 0.94 to 1.11 mV at the summer output over the corners (dfe bench, schematic).

4.2 Termination trim
--------------------

The trim engine asserts TRIMEN and then repeats one step until its rule ends it. A step waits 12 cycles after the last TRIM change, holds CMPCLK high for 5 cycles and reads the synchronised comparator 14 cycles after the CMPCLK rising edge. The waits cover 6 words of analog latency and 4 words of replica settling with room to spare. The first step waits 32 cycles after TRIMEN instead, because the 4 mA copies take up to 131 ns to settle after TRIMEN rises (ss_hot, termination run of the train bench, schematic). The engine then steps TRIM by one code toward the comparator (up when cmp is 1), clamped at 0 and 63, so a step takes 27 cycles.

The run is done when the comparator has changed its reading twice. TRIM is then left at the lowest code that read 0 (one code up when the last reading was 1), and TRIMEN is cleared. A replica that cannot be trimmed never changes its reading, so the engine holds at a clamp until TRIM_TIMEOUT, clears TRIMEN and sets TRIM_TIMEOUT. From mid-scale the slowest trim that ends on its rule reads 34 codes in 938 cycles, within the 1000-cycle reset time-out.

4.3 LMS
-------

The LMS engine uses the even bits of each word with a decided 1 (word bit 8j set), up to 16 a cycle. For each, e is +1 when word_errors[j] is 1 and -1 otherwise, and d[k-1] is word bit 8j-1 as +1 or -1 (bit 127 of the previous word for j = 0). The DLEV accumulator adds e and the H1 accumulator adds e d[k-1]. When an accumulator reaches plus or minus 2^shift, its code steps by one in that direction, clamped at 0 and 63, and the accumulator restarts from 0. The enable bits hold a code and its accumulator still.

A run counts the decided ones used. It is done at the first cycle that starts with at least the LMS_CONFIG count, so a run uses up to 15 updates more than asked. LMS_TIMEOUT counts cycles, so a run whose data carries no decided 1 ends in time-out. Note that the loop through the analog path is about 5 cycles long while a code can step every 2 cycles at the reset shifts, so on noise-free data a code can overshoot and dither by 2 or 3 codes about its level. Noise at the error latch or a larger shift makes the steps rarer.

4.4 CTLE search
---------------

The search sets GLF to 7 and judges the four GHF candidates of CTLE_CONFIG in order. For each candidate it writes GHF, discards the blanking count of cycles, runs the LMS engine with the LMS_CONFIG and LMS_TIMEOUT settings, and keeps the trained H1 and DLEV. It then bisects DLEV from the top bit down in six steps for the inner eye edge, the highest DLEV code at which no decided 1 falls below DLEV. Each step writes its trial code, discards the blanking count of cycles and then judges CTLE_STEP words. The step fails at the first decided 1 with its error bit 0 and passes after CTLE_STEP words with none. The edge of each candidate is stored in CTLE_EDGES.

The candidate with the highest edge wins, the first one on a tie. At the end the search writes the winner's GHF and its trained H1 and DLEV, and reports the winner in CTLE_RESULT. A candidate whose trials fail down to code 1 has edge 0, and the eye is reported closed (CTLE_CLOSED and CTLE_RESULT bit 10) when the best edge is 0. The final LMS at the winning code is left to the firmware. A time-out leaves GHF, H1 and DLEV at their last values, and an LMS run already started finishes on its own.

4.5 PRBS generator and checker
------------------------------

Both follow b[n] = b[n-7] xor b[n-6] (PRBS7) or b[n] = b[n-31] xor b[n-28] (PRBS31), with bit 0 of a word the oldest. The generator runs from reset and restarts from all ones if its state is ever all zero, as it can be after a switch from PRBS31 to PRBS7. In loopback it flips one bit for every 512 cycles of accumulated injection rate, at most one a cycle, so a rate up to 512 per 2^16 bits is exact.

The checker predicts each word from the last 31 bits of the word before it until four words in a row (512 bits) match and are not all zero. It then locks, predicts from its own reference and counts every flipped bit once, with the bits checked, for PRBS_LENGTH cycles. Loopback (PRBS_CONFIG bit 1) feeds the checker from the generator in place of the retimed word.

5 Blanking after a code write
=============================

Words already in the analog path and the retime stages when DLEV changes were decided against the old level, so the CTLE search discards a fixed count of cycles after every GHF and DLEV write. The offset engine discards the same count after every offset code write, with the same timing from the write to its first judged word, so the offset DACs must settle within the 2 words booked below for the DLEV DAC. The latency from the DLEV register to the compare of the first word decided against the new level is the sum given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Words
     - clk_slow cycles
   * - DLEV DAC settling
     - 2
     - 1
   * - analog path, DAC to the data input (the link table's latency_words, at most)
     - 6
     - 3
   * - bits 0 to 31 captured on PH4 ahead of PH0, rounded up
     - 
     - 1
   * - word_retime, PH0 word to the 128-bit word
     - 2
     - 1
   * - engine compare
     - 2
     - 1
   * - total
     - 
     - 7

The search makes its first compare 2 cycles after the blanking count runs out, so a count of 5 is the least that covers the sum. The reset value of 12 leaves 7 cycles for a slower DAC or a longer analog path, and costs 336 cycles over a whole search (28 writes).

6 Reset
=======

rst_n clears a two-flop synchroniser on clk_slow at once, and its output resets every flop of rx_logic asynchronously, the PH4 and PH0 flops of word_retime included. Those clocks are synchronous to clk_slow, so the release is a timed path. The release reaches the flops at the second clk_slow rising edge after rst_n goes high.

In reset the codes are at mid-scale (TRIM 32, GHF 8, GLF 4, H1 32, DLEV 32, and OFSE, OFSO and OFSR at +0), TRIMEN and CMPCLK are low, word, word_errors and reg_rdata are 0, every engine is idle with its status bits clear, and the registers hold the reset values of section 3. CYCLES starts counting at the release.

The reset test (``make reset-test``) runs rx_logic in Icarus with every input held at a known value and the three clocks in their real relation. It asserts rst_n between clock edges, releases it, and counts every output bit that is X or Z during reset, after the release and in reg_rdata after a read of each address from 0x00 to 0x68. The specification's limit on that count is 0.

7 Training code
===============

The C training code (``fw/train.c``) runs offset calibration, the termination trim, the coarse CTLE search, the final LMS and a PRBS7 check of 2,048 clk_slow cycles, in that order. The far end must hold electrical idle until OFS_DONE is set and send its PRBS7 after that. It writes the engines' time-outs first and stops at the first step that fails. ``lairrx_train()`` returns one of the following codes.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Code
     - Name
     - Meaning
   * - 0
     - LAIRRX_OK
     - every step done, the PRBS7 check error-free
   * - 1
     - LAIRRX_ERR_TRIM_TIMEOUT
     - the trim engine timed out or never answered, as with an untrimmable replica
   * - 2
     - LAIRRX_ERR_CTLE_TIMEOUT
     - the CTLE search timed out
   * - 3
     - LAIRRX_ERR_CTLE_CLOSED
     - the CTLE search found the eye closed at every candidate
   * - 4
     - LAIRRX_ERR_LMS_TIMEOUT
     - the LMS engine timed out
   * - 5
     - LAIRRX_ERR_PRBS_TIMEOUT
     - the PRBS check timed out, did not lock or counted no bits
   * - 6
     - LAIRRX_ERR_PRBS_ERRORS
     - the PRBS check counted errors
   * - 7
     - LAIRRX_ERR_LMS_RAIL
     - the LMS left the h1 or DLEV code at its top (63), so the DAC cannot reach the cursor it tracks
   * - 8
     - LAIRRX_ERR_OFS_TIMEOUT
     - the offset engine timed out or never answered, as with a decision beyond its DAC's reach
