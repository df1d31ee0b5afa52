* Behavioural divide-by-4
.subckt tspc_div4 clk fb vdd vss
Ain [clk vdd vss] [dclk dhigh dlow] half_in
.model half_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
Aone dhigh dclk dlow dlow q1 q1b tff
Atwo dhigh q1 dlow dlow q2 q2b tff
.model tff d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
Aout [q2] [fb] rail_out
.model rail_out dac_bridge(out_low=0 out_high=0.7 t_rise=20p t_fall=20p)
.ends
