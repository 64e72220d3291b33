.subckt reference_path ref refq vdd vss dvtp1=0 dvtn1=0 dvtp2=0 dvtn2=0 dvtp3=0 dvtn3=0 dvtp4=0 dvtn4=0 dvtp5=0 dvtn5=0 dvtp6=0 dvtn6=0 dvtp7=0 dvtn7=0 dvtp8=0 dvtn8=0
* a copy of the return line and a replica of the retime flop, so that the reference reaches the detector with
* the delays of the returned feedback and the spine end lines up with the reference pin
xcopy ref copied vdd vss spine dvtp1={dvtp1} dvtn1={dvtn1} dvtp2={dvtp2} dvtn2={dvtn2} dvtp3={dvtp3} dvtn3={dvtn3}
+ dvtp4={dvtp4} dvtn4={dvtn4} dvtp5={dvtp5} dvtn5={dvtn5} dvtp6={dvtp6} dvtn6={dvtn6} dvtp7={dvtp7} dvtn7={dvtn7}
+ dvtp8={dvtp8} dvtn8={dvtn8}
xrefretime copied refq vdd vss ref_retime
.ends
