* Behavioural CML driver
.subckt cml_driver inp inn outp outn vtail vdd vss
Gp vdd outp cur='1.5m + 1.5m*tanh(20*(v(inp)-v(inn)))'
Gn vdd outn cur='1.5m - 1.5m*tanh(20*(v(inp)-v(inn)))'
Rp vdd outp 80
Rn vdd outn 80
.ends
