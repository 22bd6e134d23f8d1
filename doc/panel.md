# Panel charging model

Each channel of the source driver charges one data line of the panel through its routing line in the
bezel. The data line is a resistance R_p spread along the column with a capacitance C_p, and the routing
line adds R_Routing in front of it, which differs from channel to channel. `ledgm panel` reads a panel
file and gives the charging rate of each channel after one row time, which tells us how far apart the
channels are before any trim.

```
ledgm panel tests/cases/panel_32in.toml --charging --json build/panel/panel_32in.json
```

`make panel` runs it for both panel files of the project.

## The panel file

A panel file is TOML with these keys.

| key | meaning | allowed |
| --- | --- | --- |
| name | name of the panel | non-empty string |
| row_time_us | time given to one row (us) | above 0 |
| rp_kohm | resistance of the whole data line (kOhm) | above 0 |
| cp_pf | capacitance of the whole data line (pF) | above 0 |
| rows | sections of the distributed line, one for each row | whole number, 1 to 5000 |
| routing_kohm | routing resistance of each channel (kOhm) | non-empty list, each above 0 |
| source_kohm | output resistance of the buffer (kOhm), optional, 0 by default | 0 or more |
| step_v | largest output step (V) | above 0, no more than the range |
| output_range_v | lowest and highest output voltage (V) | [low, high], 0 <= low < high |

This is the 32-inch panel of Table I of "An Active-Matrix OLED Driver CMOS IC With Compensation of
Non-Uniform Routing-Line Resistances in Ultra-Thin Panel Bezel" (tests/cases/panel_32in.toml):

```toml
# 32-inch HD (1366 x 768) panel, one driver chip, 1:3 demultiplexing, 120 Hz. Line values, row time
# and the routing range come from Table I of "An Active-Matrix OLED Driver CMOS IC With Compensation
# of Non-Uniform Routing-Line Resistances in Ultra-Thin Panel Bezel"; the routing list fills
# 0.3 to 1.8 kOhm in 0.25 kOhm steps, and the rows are the panel's 768.
name = "panel_32in"
row_time_us = 3.6
rp_kohm = 3.0
cp_pf = 220.0
rows = 768
routing_kohm = [0.3, 0.55, 0.8, 1.05, 1.3, 1.55, 1.8]
step_v = 4.0
output_range_v = [0.3, 4.3]
```

The 40-inch panel of the same table is in tests/cases/panel_40in.toml (0.2 to 1.8 kOhm, 3 kOhm and
300 pF, 2.6 us, 1080 rows). A file with a missing key, a key it should not hold, a zero or negative
resistance or capacitance, an empty routing list or a value that is not a number stops the command with
exit code 2 and a message that names the file and the key, and nothing is written. The files in
tests/cases/panel_bad are one case each.

## Three figures for each channel

The rate is the voltage at the far end of the data line after one row time, as a share of the step, with
every capacitor empty at the start. R_ahead below is R_Routing plus the source resistance.

The lumped model puts the whole line in one RC, as Table I of the paper does:

    rate = 1 - exp(-T_row / ((R_ahead + R_p) C_p))

The distributed model splits the line into `rows` sections of R_p/N and C_p/N behind R_ahead and takes
the far-end voltage exactly, from the eigenvalues of the ladder's symmetric tridiagonal matrix. With
N = 1 it is the lumped model. The tests compare it with an ngspice transient of a 12-section ladder,
which agrees to 0.01 points.

The Elmore estimate is equation (4) of the paper with the buffer's own term left out, since a panel file
holds no buffer (the source resistance stands for 1/gm + R_GD):

    tau = sum over i = 1..N of (R_ahead + i R_p/N) C_p/N = R_ahead C_p + R_p C_p (N + 1) / (2N)
    rate = 1 - exp(-T_row / tau)

The paper writes the second term as N^2/2 times the per-row R_p C_p, which is the same sum for large N.
For N = 3, R_Routing = 1.8 kOhm, 3 kOhm and 220 pF, the sum is (2.8 + 3.8 + 4.8) kOhm times 73.3 pF,
which is 836 ns.

## The 32-inch panel

This is the printout of `ledgm panel tests/cases/panel_32in.toml --charging`:

```
panel_32in: row time 3.6 us, data line 3 kOhm and 220 pF in 768 rows, source 0 kOhm
rate at the far end of the line after one row time, as a share of the step

R_Routing   lumped   distributed   Elmore tau   Elmore
   (kOhm)      (%)           (%)         (ns)      (%)
    0.300    99.30        100.00        396.4    99.99
    0.550    99.00         99.99        451.4    99.97
    0.800    98.65         99.98        506.4    99.92
    1.050    98.24         99.94        561.4    99.84
    1.300    97.78         99.87        616.4    99.71
    1.550    97.26         99.76        671.4    99.53
    1.800    96.69         99.60        726.4    99.30
   spread     2.60          0.39                  0.69   points
             104.2          15.7                  27.7   mV of the 4 V step
```

The lumped column reproduces Table I (99 % at 0.3 kOhm and 97 % at 1.8 kOhm). The lumped model is the
hardest of the three, because all of R_p stands in front of all of C_p. A real data line charges its far
end faster, since the capacitance near the driver sees only part of R_p. The Elmore estimate lies
below the exact ladder late in the row because a bare distributed line's slowest pole has a time
constant of 4/pi^2 of R_p C_p where Elmore gives 1/2. The locked charge rows load the buffer with
the lumped 3 kOhm and 220 pF, so the benches judge the buffer against the lumped figures.

The source resistance moves every channel down. With `--source-kohm 1.0` the 1.8 kOhm channel falls to
94.05 % lumped and the spread grows to 3.73 points.

## The 40-inch panel

This is the printout of `ledgm panel tests/cases/panel_40in.toml --charging`:

```
panel_40in: row time 2.6 us, data line 3 kOhm and 300 pF in 1080 rows, source 0 kOhm
rate at the far end of the line after one row time, as a share of the step

R_Routing   lumped   distributed   Elmore tau   Elmore
   (kOhm)      (%)           (%)         (ns)      (%)
    0.200    93.34         99.76        510.4    99.39
    0.400    92.18         99.52        570.4    98.95
    0.600    91.00         99.15        630.4    98.38
    0.800    89.78         98.65        690.4    97.69
    1.000    88.54         98.01        750.4    96.87
    1.200    87.30         97.23        810.4    95.96
    1.400    86.05         96.34        870.4    94.96
    1.600    84.80         95.35        930.4    93.89
    1.800    83.56         94.27        990.4    92.76
   spread     9.77          5.49                  6.63   points
             390.9         219.4                 265.2   mV of the 4 V step
```

The lumped column gives Table I's 93 % and 83 %. The shorter row and the larger capacitance make the
spread nearly four times that of the 32-inch panel.

## The JSON file

`--json FILE` writes the figures of the printout: the panel's values, a `channels` list with
`routing_kohm`, `lumped_pct`, `distributed_pct`, `elmore_ns` and `elmore_pct` for each channel, and
`spread_pts` with the greatest less the least rate of each model. The file is written under a temporary
name and renamed once complete. The same figures come from the Python API:

```python
import ledgm

result = ledgm.Panel.from_file("tests/cases/panel_32in.toml").charging(source_kohm=0.0)
result.channels[-1].distributed_pct
result.spread("lumped_pct")
result.record()
```
