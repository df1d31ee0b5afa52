* Behavioural CML to CMOS converter
.subckt cml2cmos inp inn out vdd vss
Bout out vss V = v(vdd)/2*(1+tanh(60*(v(inp)-v(inn))))
.ends
