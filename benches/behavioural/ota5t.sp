* Behavioural unity-gain buffer
.subckt ota5t inp inn out vbn vdd vss
Ebuf out vss inp vss 1
.ends
