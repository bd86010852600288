* 50 MHz controller clock from t_clk, a 0 to 1 waveform with 1 ns edges
*
* Each edge carries a corner every 0.1 ns from 0.4 ns into it. ngspice takes
* every corner as a breakpoint and restarts with a short step after it, so the
* flops' clock switching, which falls inside the edge, is solved in steps of
* 50 ps or less while the rest of the run may take 1 ns steps. A step that spans
* the switching can leave a flop's master and slave in the wrong state, and with
* uniform 0.25 ns steps the counter skipped counts.
vclk clk_unit 0 pwl(0 0 {t_clk} 0
+ {t_clk + 0.4n} 0.4 {t_clk + 0.5n} 0.5 {t_clk + 0.6n} 0.6 {t_clk + 0.7n} 0.7
+ {t_clk + 0.8n} 0.8 {t_clk + 0.9n} 0.9 {t_clk + 1n} 1 {t_clk + 10n} 1
+ {t_clk + 10.4n} 0.6 {t_clk + 10.5n} 0.5 {t_clk + 10.6n} 0.4 {t_clk + 10.7n} 0.3
+ {t_clk + 10.8n} 0.2 {t_clk + 10.9n} 0.1 {t_clk + 11n} 0 {t_clk + 20n} 0) r={t_clk}
