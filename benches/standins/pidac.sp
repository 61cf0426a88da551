* pidac stand-in: sinks wi x 25 uA into tip (si = 0) or tin (si = 1), wq likewise into tqp or tqn
.subckt pidac si sq wi0 wi1 wi2 wi3 wi4 wi5 wq0 wq1 wq2 wq3 wq4 wq5 tip tin tqp tqn vbn vds vss
bwi wi vss v = (v(wi0)>0.6?1:0)+(v(wi1)>0.6?2:0)+(v(wi2)>0.6?4:0)+(v(wi3)>0.6?8:0)+(v(wi4)>0.6?16:0)+(v(wi5)>0.6?32:0)
bwq wq vss v = (v(wq0)>0.6?1:0)+(v(wq1)>0.6?2:0)+(v(wq2)>0.6?4:0)+(v(wq3)>0.6?8:0)+(v(wq4)>0.6?16:0)+(v(wq5)>0.6?32:0)
bip tip vss i = 25u*v(wi)*(v(si)>0.6?0:1)
bin tin vss i = 25u*v(wi)*(v(si)>0.6?1:0)
bqp tqp vss i = 25u*v(wq)*(v(sq)>0.6?0:1)
bqn tqn vss i = 25u*v(wq)*(v(sq)>0.6?1:0)
.ends pidac
