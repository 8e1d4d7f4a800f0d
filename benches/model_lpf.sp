loop filter transimpedance and input impedance at the corner
.include setup.spice

vsupply vdd 0 {vdd}
vhold hold 0 0
xlpf vctrl vtune hold 0 vdd lpf

* pump current in, and a 1 Tohm path that only sets the operating point
iin 0 vctrl dc 0 ac 1
rdc vctrl mid 1e12
vmid mid 0 {vdd/2}

* oscillator's varactor input
cvar vtune 0 {cload}

.control
ac dec 20 1k 1g
wrdata lpf.txt v(vctrl) v(vtune)
quit
.endc
.end
