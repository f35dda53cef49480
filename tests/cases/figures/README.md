# Crossing-time cases

`kitlock figures FILE [--rescale]` reads the crossing times that the line bench measured on the
extracted master line and prints the line figures. Every time is a rising crossing of VDD/2, and code
times are taken at the level shifter outputs.

## File format

The file is plain text with one record a line. Blank lines may come between the records, and any
other line is an error.

| Record | Meaning |
|--------|---------|
| `period SECONDS` | the reference period T, given once |
| `code I SECONDS` | the crossing of code I for the edge that is followed, once for every I from 0 to 64 |
| `tap K SECONDS SECONDS ...` | every rising crossing of tap K in the transient, in any order, once for every K from 0 to 32 |

Times are in seconds as ngspice prints them (1.234567e-09 or 1.23457E-09). The edge is picked up
at tap 0 as its last crossing at or before the crossing of code 0, and is then followed to the first
crossing of every next tap after it.

A file is refused, with exit code 1 and nothing on stdout, when it holds an unknown record, a number
that does not parse or is not finite, a missing or repeated period, code or tap, a tap with no crossing,
a period that is not positive, or a code 64 that does not cross after code 0. Codes out of order
elsewhere are kept, as code widths below zero. It is also refused
when tap 0 has no crossing at or before code 0, or when a tap has no crossing after the one that was
followed at the tap before it. The message names the line or the item.

## Cases

Every case has T = 4 ns, so one LSB is 62.5 ps. In the good cases each tap lists the followed edge and
the edges one period before and after it.

| File | Content | Result |
|------|---------|--------|
| good.txt | code 0 at 9 ns and codes one LSB apart, code 10 moved 12.5 ps late and code 40 moved 20 ps early, 125.5 ps a stage from tap 0 at 8.85 ns | the figures below |
| fast_line.txt | codes 0.9 LSB apart from 9 ns, 112.5 ps a stage from tap 0 at 8.85 ns, so D = 0.9 T | the figures below |
| no_code_64.txt | good.txt without code 64 | refused, code 64 has no record |
| no_tap_32.txt | good.txt without tap 32 | refused, tap 32 has no record |
| garbled_number.txt | good.txt with the time of code 17 written 1.006250e-O8 | refused at line 20 |
| unknown_record.txt | good.txt with the record of tap 3 named cross | refused at line 72 |
| repeated_code.txt | good.txt with code 20 renamed code 21 | refused at line 24 |

The figures of the good cases were worked out by hand.

| Figure | good.txt | fast_line.txt | fast_line.txt with `--rescale` |
|--------|----------|---------------|-------------------------------|
| d_ns | 4.016000 | 3.600000 | 3.600000 |
| d_error_ps | 16.000000 | -400.000000 | -400.000000 |
| max_dnl_lsb | 0.320000 | 6.300000 | 0.000000 |
| even_odd_lsb | 0.003750 | 0.100000 | 0.000000 |
| w0_lsb | 1.000000 | 0.900000 | 1.000000 |
| w63_lsb | 1.000000 | 7.300000 | 1.000000 |
| ms_inl_lsb2 | 0.002225 | 13.975000 | 0.000000 |
| max_inl_lsb | 0.320000 | 6.400000 | 0.000000 |

In good.txt the moves give DNL of +0.2 and -0.2 on codes 9 and 10, -0.32 and +0.32 on codes 39 and 40,
and INL of +0.2 and -0.32 on codes 10 and 40, so the mean square INL is 0.1424 / 64. In fast_line.txt
every code is 0.9 LSB wide except code 63, which closes on code 0 of the next period at 7.3 LSB.
