* LNA between probed terminations

* Each side is terminated by its real source or load. A zero-volt probe on each pin reads the pin
* current, and the sources vsp, vsn, vlp, vln excite the input or the output when altered.
* The supply is fed without the bond wire here, and the tank rail inside the LNA is held at AC
* ground by a large capacitor, so that each stage is a true two-port in common mode too. vss and
* vss1 go straight to node 0, because a shared ground bond's voltage is not a property of one stage.
* The bond wires' and the rail's effects are judged on the whole LNA.
vprobe_sp src_rp xinp 0
vprobe_sn src_rn xinn 0
rsrc_p src_p src_rp 50
rsrc_n src_n src_rn 50
vsp src_p 0 dc 0 ac 0
vsn src_n 0 dc 0 ac 0

xprobed xinp xinn xoutp xoutn xen xlg xvdd 0 0 lna
vxsup xvdd 0 {vdd}
cxrail xprobed.rail 0 1
vxen xenable 0 {vdd}
rxen xenable xen 1k
.param lg_level = 0
vxmode xmode 0 {lg_level * vdd}
rxmode xmode xlg 1k

vprobe_lp xoutp xload_p 0
vprobe_ln xoutn xload_n 0
cload_p xload_p 0 30f
cload_n xload_n 0 30f
rload_p xload_p xdrive_p 100
rload_n xload_n xdrive_n 100
vlp xdrive_p 0 dc 0 ac 0
vln xdrive_n 0 dc 0 ac 0
