* Mismatch spread of a merged pfet_01v8_lvt against one device of its whole area
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=17

* ONE DIODE AT 2 UA
* The counts are parameters under other names, since m on an X line would copy the current source too
.subckt diode vdd width=6 copies=1 area=1
xm d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w={width} l=2 m={copies} mult={area}
+ ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
i1 d 0 2u
.ends diode

* FAN-OUT
.subckt ten vdd width=6 copies=1 area=1
x0 vdd diode width={width} copies={copies} area={area}
x1 vdd diode width={width} copies={copies} area={area}
x2 vdd diode width={width} copies={copies} area={area}
x3 vdd diode width={width} copies={copies} area={area}
x4 vdd diode width={width} copies={copies} area={area}
x5 vdd diode width={width} copies={copies} area={area}
x6 vdd diode width={width} copies={copies} area={area}
x7 vdd diode width={width} copies={copies} area={area}
x8 vdd diode width={width} copies={copies} area={area}
x9 vdd diode width={width} copies={copies} area={area}
.ends ten

.subckt hundred vdd width=6 copies=1 area=1
x0 vdd ten width={width} copies={copies} area={area}
x1 vdd ten width={width} copies={copies} area={area}
x2 vdd ten width={width} copies={copies} area={area}
x3 vdd ten width={width} copies={copies} area={area}
x4 vdd ten width={width} copies={copies} area={area}
x5 vdd ten width={width} copies={copies} area={area}
x6 vdd ten width={width} copies={copies} area={area}
x7 vdd ten width={width} copies={copies} area={area}
x8 vdd ten width={width} copies={copies} area={area}
x9 vdd ten width={width} copies={copies} area={area}
.ends hundred

* GROUPS
* Without mult the spread is near three times as wide, so a hundred copies show it
vdd vdd 0 1.8
xmerged0 vdd hundred width=6 copies=8 area=8
xmerged1 vdd hundred width=6 copies=8 area=8
xmerged2 vdd hundred width=6 copies=8 area=8
xwide0 vdd hundred width=48 copies=1 area=1
xwide1 vdd hundred width=48 copies=1 area=1
xwide2 vdd hundred width=48 copies=1 area=1
xshared0 vdd hundred width=6 copies=8 area=1

.control
set num_threads=1
set numdgt=10
op
print all
.endc
.end
