* Two-pole loop with finite output and input impedance, broken by double injection and by a replica load
.param gain=1000 rout=100

* CLOSED LOOP WITH INJECTION
Eamp amp 0 0 inv {gain}
Rpole amp pole 1k
Cpole pole 0 1.59n
Ebuffer drive 0 pole 0 1
Rout drive out {rout}
Vinject fb out dc 0 ac 1
Iinject 0 out dc 0 ac 0
Rfeedback fb inv 10k
Rground inv 0 1k
Cinput inv 0 10p

* OPEN LOOP INTO A REPLICA OF THE LOAD
Vtest fb2 0 dc 0 ac 1
Rfeedback2 fb2 inv2 10k
Rground2 inv2 0 1k
Cinput2 inv2 0 10p
Eamp2 amp2 0 0 inv2 {gain}
Rpole2 amp2 pole2 1k
Cpole2 pole2 0 1.59n
Ebuffer2 drive2 0 pole2 0 1
Rout2 drive2 out2 {rout}
Rreplica out2 replica 10k
Rreplica2 replica 0 1k
Creplica replica 0 10p

.control
ac dec 40 1k 10g
write loop_voltage.raw v(out) v(fb) v(out2)
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1k 10g
write loop_current.raw i(vinject)
.endc
.end
