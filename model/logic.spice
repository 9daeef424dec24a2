* Logic around the loop through d_cosim

* MODULATOR
* The deck defines the model dsm3_model, d_cosim on build/cosim/dsm3_cosim.so.
* N and K are constants here, tied bit by bit. rst_n is released at trst.
.subckt dsm3_logic div p3 p2 p1 p0 s1 s0 vdd vss n=29 k=45056 dither=1 trst=2n
.func b(i) {floor(k/2**i) - 2*floor(k/2**(i+1))}
.func nb(i) {floor(n/2**i) - 2*floor(n/2**(i+1))}
vrst rst vss pwl(0 0 {trst} 0 {trst+20p} {vdd})
vdith dith vss {dither*vdd}
vn4 n4 vss {nb(4)*vdd}
vn3 n3 vss {nb(3)*vdd}
vn2 n2 vss {nb(2)*vdd}
vn1 n1 vss {nb(1)*vdd}
vn0 n0 vss {nb(0)*vdd}
vk16 k16 vss {b(16)*vdd}
vk15 k15 vss {b(15)*vdd}
vk14 k14 vss {b(14)*vdd}
vk13 k13 vss {b(13)*vdd}
vk12 k12 vss {b(12)*vdd}
vk11 k11 vss {b(11)*vdd}
vk10 k10 vss {b(10)*vdd}
vk9 k9 vss {b(9)*vdd}
vk8 k8 vss {b(8)*vdd}
vk7 k7 vss {b(7)*vdd}
vk6 k6 vss {b(6)*vdd}
vk5 k5 vss {b(5)*vdd}
vk4 k4 vss {b(4)*vdd}
vk3 k3 vss {b(3)*vdd}
vk2 k2 vss {b(2)*vdd}
vk1 k1 vss {b(1)*vdd}
vk0 k0 vss {b(0)*vdd}
ain [div rst dith n4 n3 n2 n1 n0 k16 k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0]
+ [d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tobits
.model tobits adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
* d_cosim takes a vector's nodes MSB first
acore [d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q8 q7 q6 q5 q4 q3 y2 y1 y0] dsm3_model
aout [q8 q7 q6 q5 q4 q3] [p3 p2 p1 p0 s1 s0] tovolts
.model tovolts dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends dsm3_logic
