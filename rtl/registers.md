# Control logic registers

The register block runs on the reference clock. A write takes effect on the rising edge of `ref` where `reg_sel` and `reg_we` are both high. A read is registered, so `reg_rdata` shows the addressed register on the edge after the one where `reg_sel` is high and `reg_we` is low, and it keeps that value until the next read. Unused bits read as zero, and addresses 0xB to 0xF read as zero and ignore writes.

## Map

The register map is the table in the ocafracmult datasheet (section Registers).

## Injection routing

In fallback and at integer ratios every pulse goes to pair A alone (`inj_en` = 6'b000001). In quarter mode the tracker routes each pulse. Both pairs (6'b001001) fire while injection captures the ring, and again after any snapshot that is invalid or breaks the crossing prediction. Once the snapshot in the samplers matches the prediction and the two before it agreed, the next pulse goes to the one pair whose crossing it will meet: pair A (6'b000001) for crossings 0 and 2 and pair B (6'b001000) for crossings 1 and 3. In quarter lock the enables therefore alternate between A and B every reference cycle. They are registered on the falling edge of `ref`, so they change only while `ref` is low and no pulse is cut or doubled.

Set both_pairs (CONTROL bit 4) to fire both pairs on every quarter pulse. It takes effect on the next falling edge of `ref`. Every write to CONTROL writes both_pairs too, so include the bit with start or preset when you want it.

## Ratio

RATIO accepts 24 to 40 only. A write outside that range leaves the ratio as it was and sets ratio_error, and the next accepted write clears it. A new ratio takes effect when you write start, so a write in the middle of a sequence never changes its target.

## Feed wait

The analog feed of the ring passes through an RC filter (1 MΩ and 2 pF to vdd) that must charge after power-up before the first band search. Its time constant is 2 µs at typical and 2.88 µs at the slow corner with both parts 20 % high. The control logic therefore counts FEED_WAIT reference cycles from reset release, 16384 by default (41 µs at 400 MHz, about 14 time constants at the slow corner), and the sequencer stays in IDLE until the count ends. Every reset, including one in the middle of the wait, starts the count again.

You can write start or preset during the wait. The request is held and reaches the sequencer as one pulse on the first cycle after the wait. The sequencer then leaves IDLE on rising edge FEED_WAIT + 3 of `ref` after `rst_n` rises, because the reset synchroniser takes two edges and the sequencer one more. It uses RATIO and PRESET as they stand at that point, not as they were when you wrote the request. Only one request is held, and the rules for it are:

| Writes during the wait | Request passed on |
|---|---|
| start | start |
| preset | preset |
| start, then preset in a later write | preset |
| preset, then start in a later write | start |
| start and preset in one write | start, as outside the wait |

A request written on the edge that ends the wait replaces the held one. After the wait, a start or preset moves the sequencer on the edge after the one that takes the write.

STATUS shows when the wait has ended:

| Address | Name | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x2 | STATUS | 6 | feed_ready | read | 0 | The feed wait has ended and start or preset goes straight to the sequencer. |

The cosimulation wrapper (rtl/ocafracmult_ctrl_cosim.sv) sets FEED_WAIT to 0, because the cosimulated benches start with the feed already settled. With FEED_WAIT at 0 there is no wait, and feed_ready reads 1 once the register block is out of reset.

## Windows and gains

With window_shift at 0 the windows are the product's: the band search and the first eight fine steps count over 256 reference cycles, the last two fine steps over 4096 and the lock detector over 1024. The count targets scale with them (8N, 128N and 32N). A lock attempt times out after 8191 reference cycles at the same scale. Testbenches can set window_shift to 2 or 3 to run a sequence four or eight times faster, at a coarser frequency resolution.

A gain shift of s moves the fine code by 2^s/128 LSB a cycle. The integrator starts each acquisition at start_shift and drops one step at every reversal of the early/late decision, down to track_shift. The reset values give 4 LSB a cycle at the start and 1/8 LSB in tracking. With a per-cycle correction of 0.18 to 0.33 and 0.013 % a fine LSB, they settle a start 0.3 % off (about 23 LSB) within 60 reference cycles. A load of the fine code, or injection turned on, puts the integrator back to start_shift.

## Band search

The band search picks the slowest band whose count at fine code 512 reaches the target. The bracket check then counts at fine codes 1023 and 0, and each must pass the target by at least one count, which is 0.3 to 0.5 % of the target on the product window. When fine code 0 is still above the target, the sequencer moves one band slower (band + 1) and checks again, and when fine code 1023 is still below it, one band faster (band - 1). After three moves, or when the next band would be beyond 0 or 63, it sets cal_failed.

## Sequencer states

| State | Name | Output | Meaning |
|---|---|---|---|
| 0 | IDLE | stop | After reset, waiting for the feed wait to end and for start. |
| 1 | STOP | stop | Waiting for `out_stopped` (255 cycles at most). |
| 2 | BAND | stop | Band search with injection off. |
| 3 | BRACKET | stop | Checks that fine codes 0 and 1023 bracket the target, and moves to a neighbouring band when they do not. |
| 4 | FINE | stop | Fine search with injection off. |
| 5 | INJECT | stop | After a search the fine code moves 13 LSB above the searched code, then the codes settle and injection and tracking turn on. |
| 6 | LOCK | stop | Waiting for the lock detector, with a timeout. When the fallback of a quarter ratio locks, injection, tracking and the lock detector are turned off on the edge that sets the quarter ratio. |
| 7 | RUN | ring | Output released and lock watched. |
| 8 | RETURN | stop | The reference came back after a loss. |
| 9 | FAIL | stop | Gave up, cal_failed is set. |

After a preset the output is released before lock, and the sequencer treats a loss of lock as it would after a normal release only once the lock detector has held. The pull is recorded at that first lock, against the preset fine code.

cal_failed is set when no band within three moves of the band search's choice brackets its target, when the clock mux does not acknowledge a stop, and when lock fails twice at a fallback or integer ratio.
