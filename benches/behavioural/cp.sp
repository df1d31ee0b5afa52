* Behavioural charge pump
.subckt cp up upb dn dnb vctrl vdum vbn en vdd vss
Gup vss vctrl cur='50u*(v(en)>0.35)*(v(up)>0.35)'
Gdn vctrl vss cur='50u*(v(en)>0.35)*(v(dn)>0.35)'
Rdum vdum vss 1g
.ends
