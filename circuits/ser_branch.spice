* ser branch
.subckt ser_branch in0 in1 in2 in3 in4 in5 in6 in7 ck250 ck250b ck500 ck500b ck1 ck1b ck2 out vdd vss

* 8:4 on ck250
* Input m leaves m-th: the last stage alternates between the two halves of the tree, and each half
* between its own two halves, so the first stage pairs inputs m and m + 4.
xfirst04 in0 in4 ck250 ck250b first04 vdd vss ser_mux2
xfirst26 in2 in6 ck250 ck250b first26 vdd vss ser_mux2
xfirst15 in1 in5 ck250 ck250b first15 vdd vss ser_mux2
xfirst37 in3 in7 ck250 ck250b first37 vdd vss ser_mux2
cwfirst04 first04 vss 5f   ; wire, est.
cwfirst26 first26 vss 5f   ; wire, est.
cwfirst15 first15 vss 5f   ; wire, est.
cwfirst37 first37 vss 5f   ; wire, est.

* 4:2 on ck500
xeven first04 first26 ck500 ck500b even vdd vss ser_mux2
xodd first15 first37 ck500 ck500b odd vdd vss ser_mux2
cweven even vss 5f   ; wire, est.
cwodd odd vss 5f   ; wire, est.

* 2:1 on ck1
xlast even odd ck1 ck1b serial vdd vss ser_mux2
cwserial serial vss 2f   ; wire, est.

* retime on ck2
* The line leaves on the ck2 fall, so its delay from ck2 no longer carries the divider chain's delay.
xretime serial ck2 out vdd vss ser_retime
.ends ser_branch
