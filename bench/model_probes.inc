* Latch-offset probes: 4 fF from each latch input to a step source. The steps land
* after ph_o opens and well before the latch fires, so the latch decides with the
* storage capacitors and its own kickback in place, as in a conversion.
* 4 fF is about 2 % of a latch input's load, so the +-2 V of the search reach about
* +-45 mV there, three times the largest latch offset seen, and the probes barely
* load the node in the other runs.
.param tinject=40n
.param js1=0 js2=0 js3=0 js4=0 js5=0 js6=0 js7=0
cjp1 x1.lp jp1 4f
cjn1 x1.ln jn1 4f
cjp2 x2.lp jp2 4f
cjn2 x2.ln jn2 4f
cjp3 x3.lp jp3 4f
cjn3 x3.ln jn3 4f
cjp4 x4.lp jp4 4f
cjn4 x4.ln jn4 4f
cjp5 x5.lp jp5 4f
cjn5 x5.ln jn5 4f
cjp6 x6.lp jp6 4f
cjn6 x6.ln jn6 4f
cjp7 x7.lp jp7 4f
cjn7 x7.ln jn7 4f
vjp1 jp1 0 pwl(0 0 {tinject} 0 {tinject+1n} {js1/2})
vjn1 jn1 0 pwl(0 0 {tinject} 0 {tinject+1n} {-js1/2})
vjp2 jp2 0 pwl(0 0 {tinject} 0 {tinject+1n} {js2/2})
vjn2 jn2 0 pwl(0 0 {tinject} 0 {tinject+1n} {-js2/2})
vjp3 jp3 0 pwl(0 0 {tinject} 0 {tinject+1n} {js3/2})
vjn3 jn3 0 pwl(0 0 {tinject} 0 {tinject+1n} {-js3/2})
vjp4 jp4 0 pwl(0 0 {tinject} 0 {tinject+1n} {js4/2})
vjn4 jn4 0 pwl(0 0 {tinject} 0 {tinject+1n} {-js4/2})
vjp5 jp5 0 pwl(0 0 {tinject} 0 {tinject+1n} {js5/2})
vjn5 jn5 0 pwl(0 0 {tinject} 0 {tinject+1n} {-js5/2})
vjp6 jp6 0 pwl(0 0 {tinject} 0 {tinject+1n} {js6/2})
vjn6 jn6 0 pwl(0 0 {tinject} 0 {tinject+1n} {-js6/2})
vjp7 jp7 0 pwl(0 0 {tinject} 0 {tinject+1n} {js7/2})
vjn7 jn7 0 pwl(0 0 {tinject} 0 {tinject+1n} {-js7/2})
