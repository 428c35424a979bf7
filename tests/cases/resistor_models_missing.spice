* resistor_models_missing.spice  the test file resistor_models.spice with one slip, written for the tests
.subckt  sky130_fd_pr__res_high_po r0 r1 sub mult=1
+ w=1 l=1
.param  rbody = {sheet*l/w}
rbody t1 t2 resbody r = {rbody*(1+0.01*abs(v(t1,t2)))}
.model resbody r tc1 = -1e-3 tc2 = 0 tnom = 25
.ends sky130_fd_pr__res_high_po

.subckt  sky130_fd_pr__res_xhigh_po_old r0 r1 sub mult=1
+ w=1 l=1
.param  rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*l/w}
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*
+ (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5)) }
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
