# rstsync: dynamic masters lose the start count while ck0 stops

In the first rstsync the master node m of each stage was driven only while ck was low or while the stage before was clear. With ck high and the stage before set, m floated low behind the off clocked p device. In the held-high case of benches/startup.sp at ff, 0.665 V and 100 °C, m of stage 1 jumped to about 0.23 V by charge sharing with the node inside its p stack when rst_n rose, and leakage carried it up until stage 1 set after about 50 ns with no clock edge. The later stages followed one after another, the divider reset fell at 639 ns while ck0 was still held, and clk_ser started on the first ck0 edge after the restart instead of the 9th. These runs used a trial deck with the first cell and a step limit of 10 ps over the hold (not committed), because with the bench's own step control the run stopped with "timestep too small" at 43 ns as stage 1 began to switch. With ck0 held low for 1 µs the first cell kept its count of 9.

Every stage is now a static master-slave pair that only sets. The master holds m high through a p device gated by its own inverter output mb, and holds it low through an n stack of mb and ck, as the masters of div2 do. The slave holds qb high through a p stack of ck and q, holds it low through q, and clears whenever its master is clear. rst_n clears the master of stage 1 only, and the clear ripples down the chain without a clock. In every stack the device whose gate can switch while m or qb holds sits at the rail end, so the charge sharing that raised m in the first cell does not occur. The cell has 148 devices instead of 104, and ck drives four gates per stage instead of two. The ser16to4 bench at tt (`python3 -m benches.deck benches/ser16to4.sp --corner tt`, transistor schematic) gives the same lane edges as before, 33 to 41 ps after ck0, and 99.5 µW.

The startup bench counts the rising ck0 edges after the first one that sees rst_n high, up to the first clk_ser edge. It runs ck0 freely with two releases, then holds ck0 high and then low for 1 µs after rst_n rises. The held runs have no step limit, so the hold takes few steps, and sources with a breakpoint every 8 ps keep the step under about 3 ps while the circuit is active. A cell whose state moves during the hold will usually stop a held run with "timestep too small", which fails the bench.

| Run (`python3 -m benches.deck benches/startup.sp`, transistor schematic) | Start | Second release | Held high | Held low | start_edge_error | CPU |
|---|---|---|---|---|---|---|
| `--corner tt` | 9 | 9 | 9 | 9 | 0 | 106 s |
| `--corner ss` | 9 | 9 | 9 | 9 | 0 | 117 s |
| `--corner ff` | 9 | 9 | 9 | 9 | 0 | 124 s |
| `--corner ff --set vdd=0.665 --set temp=100` | 9 | 9 | 9 | 9 | 0 | 99 s |
| `--corner ss --set temp=0` | 9 | 9 | 9 | 9 | 0 | 95 s |
