* ==============================================================================
* amplifier_wells.spice  Estimated loads on the amplifier's well nodes
* ==============================================================================
* Isolated p-well junctions to deep n-well (vdd) from the kit's pw2dn area
* and perimeter figures, as capacitors, because the pw2dn diode model stops
* the ngspice transient with a timestep too small. Wire loads are estimates
* until the amplifier is drawn.

.subckt amplifier_wells vdd vss d1p d1n tail1 fp fn vs2 vctl

* ------------------------------------------------------------------------------
* Well junctions
* ------------------------------------------------------------------------------
cw1   tail1  vdd  63f     $ stage-1 well, 120 um2
cw2   fp     vdd  25f     $ follower well, 40 um2
cw3   fn     vdd  25f     $ follower well, 40 um2
cw4   vs2    vdd  58f     $ stage-2 well, 110 um2

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwd1p d1p    vss  10f     $ stage-1 outputs to trimres and followers
cwd1n d1n    vss  10f
cwfp  fp     vss  8f      $ follower to stage-2 gate
cwfn  fn     vss  8f
cwvs2 vs2    vss  5f      $ stage-2 common source to servo
cwctl vctl   vss  10f     $ control node to the stage-2 tail gate

.ends amplifier_wells
