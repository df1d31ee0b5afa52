* Behavioural CML divide-by-2
.subckt cml_div2 clkp clkn outp outn vbn vdd vss
Bclk clk vss V = v(clkp) - v(clkn)
Aclk [clk] [dclk] toggle_in
.model toggle_in adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
Atff done dclk dzero dzero q qb tff
.model tff d_tff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
Arail [vdd vss] [done dzero] zero_in
.model zero_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
Aout [q qb] [qa qba] level_out
.model level_out dac_bridge(out_low=0.45 out_high=0.7 t_rise=20p t_fall=20p)
Ep outp vss qa vss 1
En outn vss qba vss 1
.ends
