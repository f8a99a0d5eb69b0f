* rfcore: LNA, current-bleeding mixer and replica on the trimmed rail
.subckt rfcore rfin lna_out lop lon ifp ifn vlna vmix vrep vss isense
xlna rfin lna_out vlna vss vbp lna
xmixer lna_out lop lon ifp ifn vmix vss vbp vblo mixer
xreplica vrep vss vbp vblo isense replica
.ends rfcore
