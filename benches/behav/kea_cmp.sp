* kea_cmp, behavioural: an ideal latching comparator with the leaf's ports, for closing the lane before the
* transistor comparator (bench material, never a product cell). A rising-edge flip-flop made of two sampling
* switches: the master follows the ideal decision while clk is low and freezes at the rising edge; the slave copies
* the master while clk is high and holds while it is low, as the transistor cell's latch does through its reset.
* Trim and cal are ignored; the decision is q = 1 when v(inp) - v(inn) > v(refp) - v(refn).
.subckt kea_cmp inp inn refp refn clk trim0 trim1 trim2 trim3 cal q qb vdd vss
Bdec dec vss V = v(vdd,vss) * (0.5 + 0.5 * tanh(1e4 * (v(inp,inn) - v(refp,refn))))
Smas dec m vss clk swlow
Cmas m vss 5f
Bbuf mb vss V = v(m,vss)
Ssla mb q clk vss swhigh
Csla q vss 5f
Bqb qb vss V = v(vdd,vss) - v(q,vss)
.model swlow sw vt=-0.6 vh=0.01 ron=100 roff=1e12
.model swhigh sw vt=0.6 vh=0.01 ron=100 roff=1e12
.ends kea_cmp
