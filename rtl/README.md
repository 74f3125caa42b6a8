# Calibration and Monitor Logic

## 1. Design

The logic runs on the 250 MHz reference clock and drives the static codes of pll_core (band, trim, div_mod, pfd_en, preset). Its top level is rxpll_logic. One counter counts div_out over 1024 reference cycles. Its gate opens and closes through the same synchroniser into the div_out domain, so the count is exact to one, and the count is taken back once the gate has returned low through a second synchroniser. The same counter serves band search, trim and the frequency monitor.

A write of enable and start to CTRL runs the sequence below. Every band or preset change is followed by 256 reference cycles before a count starts.

| Step | Preset | Windows | Result |
|---|---|---|---|
| Band search | mid-scale | 5 or 6 | band whose count is nearest 1024 |
| Trim, tune low | low | 4 | sum_low |
| Trim, tune high | high | 4 | sum_high, KVCO = sum_high − sum_low |
| Divide | mid-scale | none | trim = clamp(round(K / KVCO) − 16, 0, 31), K = 11000 |
| Loop closure | closed | up to 64 | locked, then cal_done |

The binary search keeps a trial bit while the count is at least 1024, so it ends on the slowest band at or above the target. The band on the other side of the target is then counted, and the band nearer 1024 is kept. When the fifth window cleared its bit it has already counted that band, and the sixth window is skipped. K sets the trimmed crossover near 10 MHz with the pump unit of 1 µA and the presets of the bias taps, as fitted on transistors by the blocks bench at tt (codes 12 and 13 there, model on fitted transistor benches). Around the record of the logic bench, whose pump unit is 1.4 µA, the codes are 15 and 16 (model).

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
| 4 | STATUS | 0 locked, 1 lost_lock (write 1 to clear), 2 cal_done, 3 cal_fail, 4 band_out_of_range, 5 trim_limit, 6 bad_n, 11:8 state | 0 |
| 5 | COUNT | 11:0 last window count | 0 |
| 6 | FREQ | 15:0 MHz, round(count × N × 250 / 1024) with N as it was for that count | 0 |
| 7 | KVCO | 15:0 sum_high − sum_low, two's complement | 0 |

A DIVIDE write is compared on all sixteen bits. A value outside 13 to 19 is refused whole, keeps the old N and sets bad_n. The next legal write clears bad_n. With open loop set, the sequence ends after the trim with cal_done and the tune held at mid-scale.

The state field reads as follows: 0 idle, 1 and 2 band search, 3 and 4 tune low, 5 and 6 tune high, 7 and 8 divide, 9 loop closure, 10 locked, 11 open loop, 12 failed.

## 4. Verification

`python3 -m rxpll.logic` builds the logic in Icarus and runs the cocotb testbenches under rtl/tests around the core model of rxpll.plant with the record tests/cases/plant_tt.json. The reference clock is made in the wrapper rxpll_logic_tb. It prints one line for each case and the figures failures, monitor_error_pct, range_flag_misses and reset_unknown_bits. rxpll.logic.calibrate runs the sequence around any model record at a list of N and returns the codes and flags.
