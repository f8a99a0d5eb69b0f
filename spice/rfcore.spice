* rfcore: LNA, current-bleeding mixer and replica on the trimmed rail
* The replica's PMOS and the isense copies sit in the LNA's n-well, so their bulk is vlna
* while their sources keep the vrep port and the LNA's current can still be read alone.
* vblo comes from the mixer's LO bias servo.
.subckt rfcore rfin lna_out lop lon ifp ifn vlna vmix vrep vss isense
xlna rfin lna_out vlna vss vbp lna
xmixer lna_out lop lon ifp ifn vmix vss vbp vblo vmix mixer
xreplica vrep vss vbp isense vlna replica
.ends rfcore
