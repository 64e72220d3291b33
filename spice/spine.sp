.subckt spine in out vdd vss dvtp1=0 dvtn1=0 dvtp2=0 dvtn2=0 dvtp3=0 dvtn3=0 dvtp4=0 dvtn4=0 dvtp5=0 dvtn5=0 dvtp6=0 dvtn6=0 dvtp7=0 dvtn7=0 dvtp8=0 dvtn8=0
* eight inverting repeaters, so the end keeps the polarity of the input
x1 in s1 vdd vss spine_segment dvtp={dvtp1} dvtn={dvtn1} $ one segment of eight, with offsets of its own
x2 s1 s2 vdd vss spine_segment dvtp={dvtp2} dvtn={dvtn2} $ as x1
x3 s2 s3 vdd vss spine_segment dvtp={dvtp3} dvtn={dvtn3} $ as x1
x4 s3 s4 vdd vss spine_segment dvtp={dvtp4} dvtn={dvtn4} $ as x1
x5 s4 s5 vdd vss spine_segment dvtp={dvtp5} dvtn={dvtn5} $ as x1
x6 s5 s6 vdd vss spine_segment dvtp={dvtp6} dvtn={dvtn6} $ as x1
x7 s6 s7 vdd vss spine_segment dvtp={dvtp7} dvtn={dvtn7} $ as x1
x8 s7 out vdd vss spine_segment dvtp={dvtp8} dvtn={dvtn8} $ its own 1.5 fF is the end's wire, so the spine adds none
.ends
