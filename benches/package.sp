shred s-parameter bench in a package one can buy, both modes and both supply bonds, each port driven in turn
.include $ROOT/circuits/shred_top.sp

* package: several downbonds to an exposed pad for VSS, one bond for VDD, 0.5 nH or 1.5 nH
* both 50 ohm ports and the supply are referenced to the board's ground, node 0
.param ground_henry = 0.25n
.param vdd_henry = 0.5n
.param detector_level = 0
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd {vdd_henry}
iref vdd_board iref 50u
rgnd vss ret 0.05
lgnd ret 0 {ground_henry}
* MODE at VDD times mode_level: 1 for high mode, 0 for low
.param mode_level = 1
vmode mode_source 0 {vdd * mode_level}
rmode mode_source mode 1k

* ports, 50 ohm each
vs source 0 dc 0 ac 1
rs source rfin 50
vl load 0 dc 0 ac 0
rl rfout load 50

* detector off, as in manual mode, unless detector_level is set
ven detector_source 0 {detector_level}
ren detector_source en 1k
rdet det 0 100k

xdut rfin rfout mode iref en det vdd vss shred_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfin) v(rfout)

* 25 MHz steps from 0.1 to 10 GHz, as in the s-parameter bench; each case from its own operating point
* files package_BOND_LEVEL.dat, level 1 for high mode and 0 for low
foreach bond 0.5n 1.5n
  foreach level 1 0
    alterparam vdd_henry = $bond
    alterparam mode_level = $level
    reset
    alter vs acmag=0
    alter vl acmag=1
    ac lin 397 0.1e9 10e9
    set reverse = $curplot

    alter vs acmag=1
    alter vl acmag=0
    ac lin 397 0.1e9 10e9
    let rfin_reverse = {$reverse}.v(rfin)
    let rfout_reverse = {$reverse}.v(rfout)
    wrdata package_{$bond}_{$level}.dat v(rfin) v(rfout) rfin_reverse rfout_reverse
  end
end
.endc
.end
