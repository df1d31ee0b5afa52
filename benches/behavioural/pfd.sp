* Behavioural tristate PFD
.subckt pfd ref fb en up upb dn dnb vdd vss
Ain [ref fb en vdd vss] [dref dfb den done dzero] half_in
.model half_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
Aup done dref dzero drst dup dupb dff
Adn done dfb dzero drst ddn ddnb dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
Aand [dup ddn] dboth and2
.model and2 d_and(rise_delay=10p fall_delay=10p)
Adelay dboth dlate delay
.model delay d_buffer(rise_delay=30p fall_delay=10p)

* hold both flops reset while en is low
Aoff den doff off
.model off d_inverter(rise_delay=1p fall_delay=1p)
Areset [dlate doff] drst either
.model either d_or(rise_delay=1p fall_delay=1p)
Aout [dup dupb ddn ddnb] [up upb dn dnb] rail_out
.model rail_out dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends
