* Source of build/benches/tgdff_function_T.sp, which make writes for each template T
* kudu_@TEMPLATE@__tgdff_1 samples D on the rising edge of CLK, at every corner
.param period = 4n
* The control section sees no .param, so .csparam hands it the period as a vector.
.csparam period = {period}
Vvdd vdd 0 {vdd}
* Rising edges at a quarter period and then once a period
Vclk clk 0 PULSE(0 {vdd} {period/4} 100p 100p {period/2-100p} {period})
* D settles a quarter period (1 ns) ahead of edges 2 to 8: 1 0 0 1 1 0 1, then holds
Vd d 0 PWL(0 0 {period-100p} 0 {period} {vdd} {2*period-100p} {vdd} {2*period} 0
+ {4*period-100p} 0 {4*period} {vdd} {6*period-100p} {vdd} {6*period} 0 {7*period-100p} 0 {7*period} {vdd})
Xdut clk d q qn 0 0 vdd vdd kudu_@TEMPLATE@__tgdff_1
Cq q 0 2f
Cqn qn 0 2f
.tran 5p {8*period}
.control
run
* Q three eighths of a period (1.5 ns) after those edges, QN after the first, fourth and sixth
let at1 = 1.625*period
let at2 = 2.625*period
let at3 = 3.625*period
let at4 = 4.625*period
let at5 = 5.625*period
let at6 = 6.625*period
let at7 = 7.625*period
meas tran q1 find v(q) at=$&at1
meas tran q2 find v(q) at=$&at2
meas tran q3 find v(q) at=$&at3
meas tran q4 find v(q) at=$&at4
meas tran q5 find v(q) at=$&at5
meas tran q6 find v(q) at=$&at6
meas tran q7 find v(q) at=$&at7
meas tran n1 find v(qn) at=$&at1
meas tran n4 find v(qn) at=$&at4
meas tran n6 find v(qn) at=$&at6
meas tran supply find v(vdd) at=1n
let half = supply/2
let errors = (q1 lt half) + (q2 gt half) + (q3 gt half) + (q4 lt half) + (q5 lt half) + (q6 gt half) + (q7 lt half)
let qn_errors = (n1 gt half) + (n4 gt half) + (n6 lt half)
print errors qn_errors
.endc
.end
