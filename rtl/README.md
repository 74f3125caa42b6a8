# Calibration and Monitor Logic

## 1. Design

The logic runs on the 250 MHz reference clock and drives the static codes of pll_core (band, trim, div_mod, pfd_en, preset). Its top level is rxpll_logic. One counter counts div_out over 1024 reference cycles. Its gate opens and closes through the same synchroniser into the div_out domain, so the count is exact to one, and the count is taken back once the gate has returned low through a second synchroniser. The same counter serves band search, trim and the frequency monitor.

The output bias_start shorts the resistors of the ring's bias filters, so that their capacitors charge from the bias diodes. It is high while rst_n is asserted and for 512 reference cycles (2.048 µs) after the reference domain leaves reset, once after each reset. The frequency monitor counts during this time, but no calibration count starts. A start written while bias_start is high is held and served when it falls, so a calibration enabled at power-up counts a ring whose bias has settled. Clearing enable drops the held start.

A write of enable and start to CTRL runs the sequence below. Every band or preset change is followed by 256 reference cycles before a count starts.

| Step | Preset | Windows | Result |
|---|---|---|---|
| Band search | mid-scale | 5 or 6 | band whose count is nearest 1024 |
| Trim, tune low | low | 4 | sum_low |
| Trim, tune high | high | 4 | sum_high, KVCO = sum_high − sum_low |
| Divide | mid-scale | none | trim = clamp(round(K / KVCO) − 16, 0, 31), K = 11000 |
| Loop closure | closed | up to 64 | locked, then cal_done |

The binary search keeps a trial bit while the count is at least 1024, so it ends on the slowest band at or above the target. The band on the other side of the target is then counted, and the band nearer 1024 is kept. When the fifth window cleared its bit it has already counted that band, and the sixth window is skipped. K sets the trimmed crossover near 10 MHz with the pump unit of 1 µA and the presets of the bias taps, as fitted on transistors at tt. The blocks bench gives codes 12 and 13 there, and the logic bench codes 11 to 13 around its record of every band (both model on fitted transistor benches).

The lock detector toggles a flop on each div_out edge and samples it on the falling reference edge. Lock is declared after 256 cycles without a slip and a window count of 1024 ± 1. A slip or a count outside 1024 ± 2 clears lock and sets lost_lock. After the sequence the counter runs back to back as the frequency monitor.

## 2. Failures

A failure sets cal_done and cal_fail, opens the loop and holds the tune at mid-scale in the band found, where the monitor still counts.

| Flag | Cause |
|---|---|
| band_out_of_range | band 0 or 31 kept, and 4096 not between sum_low and sum_high |
| trim_limit | code clamped, or KVCO of zero or less (code 31) |
| cal_fail | either of the above, or no lock within 64 windows of loop closure |

## 3. Registers

The register port is synchronous to the reference clock. reg_rdata is registered and follows reg_addr one cycle later. rst_n asserts at once and is released two reference edges later, so the first write must come on the third edge after rst_n rises. The registers are given in the following table.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 start (self-clearing, reads 0), 2 band override, 3 trim override, 4 open loop | 0 |
| 1 | DIVIDE | 4:0 N, 13 to 19 | 16 |
| 2 | BAND | 4:0 override on write, band in use on read | 16 |
| 3 | TRIM | 4:0 override on write, trim in use on read | 16 |
| 4 | STATUS | 0 locked, 1 lost_lock (write 1 to clear), 2 cal_done, 3 cal_fail, 4 band_out_of_range, 5 trim_limit, 6 bad_n, 7 bias_start, 11:8 state | 0x0080 |
| 5 | COUNT | 11:0 last window count | 0 |
| 6 | FREQ | 15:0 MHz, round(count × N × 250 / 1024) with N as it was for that count | 0 |
| 7 | KVCO | 15:0 sum_high − sum_low, two's complement | 0 |

A DIVIDE write is compared on all sixteen bits. A value outside 13 to 19 is refused whole, keeps the old N and sets bad_n. The next legal write clears bad_n. With open loop set, the sequence ends after the trim with cal_done and the tune held at mid-scale.

The state field reads as follows: 0 idle, 1 and 2 band search, 3 and 4 tune low, 5 and 6 tune high, 7 and 8 divide, 9 loop closure, 10 locked, 11 open loop, 12 failed.

## 4. Verification

`python3 -m rxpll.logic` builds the logic in Icarus and runs the cocotb testbenches under rtl/tests around the core model of rxpll.plant with the record tests/cases/plant_tt.json. The reference clock is made in the wrapper rxpll_logic_tb. It prints one line for each case and the figures failures, monitor_error_pct, range_flag_misses and reset_unknown_bits. rxpll.logic.calibrate runs the sequence around any model record at a list of N and returns the codes and flags.

The record is generated on the transistor benches at tt by `python3 -m rxpll.fit --corner tt --all-bands --workers 2 --out tests/cases/plant_tt.json`, which its source key repeats. It holds the whole tuning curve of every band, the pump current of every trim code, the presets, the filter, the static offset and the bias settling from the start-up bench. It must be generated again whenever the ring, bias, pump or filter changes, because the logic bench does not rerun the benches.

Every case takes its numbers from the record, as given in the following table. Until the record carries the bias settling, the power-up cases assume their own: the filter at 8 µs (800 kΩ and 10 pF), with the short a slew to 0.5% at 0.9 µs ending in 50 ns, the ring running from 0.3 of the settled bias and its frequency 0.6 times the bias shortfall below settled. A frequency factor scales every band of the record.

| Case | Setup | Pass condition |
|---|---|---|
| reset | rst_n held, then 64 cycles | no unknown output bit, bias_start high throughout |
| lock_n13 to lock_n19 | record as fitted | band within one count of the best at mid-scale, KVCO within 2% + 4 of the model, trim as the arithmetic gives it, locked, monitor within 0.2% |
| just_above_mid_band11, just_below_mid_band11, just_above_mid_band12, just_below_mid_band12 | factor that puts 4 GHz 0.4% above or below the band's mid-scale, N = 16 | that band kept and locked, after five search windows (above 11, below 12) or six (below 11, above 12), and the bands counted equal to the search on the model's counts |
| beyond_fast_end, beyond_slow_end | factor that leaves band 0 at +0.2 V 8% short of 4.75 GHz (N = 19), or band 31 at -0.2 V 8% over 3.25 GHz (N = 13) | end band, cal_fail and band_out_of_range, monitor within 0.2% |
| inside_fast_end, inside_slow_end | factor that takes the same end 8% past the target, which leaves the target between mid-scale and the preset | end band kept and locked, no flag |
| dead_tune, kvco_three_times_high, kvco_three_times_low | tune without effect, or the slope about mid-scale scaled by 3 or 1/3 | trim as the arithmetic gives it, with cal_fail and trim_limit exactly when it clamps |
| refused_n | DIVIDE written 20, 12, 0, 0x0110 and 0xffff after 17, then 19 | 17 kept with bad_n, then 19 taken and bad_n cleared |
| frequency_step | after lock at N = 16, factor that leaves the band at +0.2 V 3% short of 4 GHz for four windows, then 1 | lost_lock without lock, then lock again, and lost_lock cleared by a write of 1 |
| cold_start | filter at -0.3 V | tune at the mid preset before start, then locked without a flag |
| power_up_calibration | bias from power-up with the record's settling, enable and start written in the first cycles after reset, N = 16 | start held in idle with bias_start read in STATUS, bias_start falling 513.5 cycles after rst_n rises, the first count after it with the ring within 0.5% of settled, then band, trim and lock as the settled model gives them |
| power_up_without_short | as power_up_calibration with the filter's time constant in place of the shorted one | the ring more than 0.5% from settled at the first count |
| lock_timeout | factor of frequency_step applied when the loop closes | cal_fail 64 to 66 windows after closure, loop opened at mid-scale |
| overrides | band and trim overridden at N = 16, with the band other than the searched ones that reaches 4 GHz nearest its mid-scale, and trim 5 | both codes kept, locked |
| open_loop | open loop set | cal_done without lock, tune held at mid-scale in the searched band |
