tdc delay line with the counter's divided clock running and the samplers idle
.include setup.spice

vsupply vdd 0 {vdd}

* 2 GHz divided clock behind a kit buffer, as from the counter
vdck dcksource 0 pulse(0 {vdd} 0.2n 40p 40p {0.25n - 40p} 0.5n)
xdck dck dcksource vdd 0 sg13g2_buf_2
cw_dck dck 0 10f  ; wire estimate
ven en 0 {vdd}
vsmp smp 0 0

xtdc vdd 0 dck en smp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 tdc

* logic inputs
.include loads.spice

.options method=trap
.control
run
wrdata line.txt v(xtdc.a1) v(xtdc.a5) v(xtdc.a39)
quit
.endc
.end
