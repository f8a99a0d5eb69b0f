* Switching pair's current from nets alone, so that it reads the same on the extracted core,
* whose devices are renumbered. Each IF load (two rppd halves in series, as R3a and R3b) is
* copied outside the core across the same two node voltages, and the copy's current comes
* out on outp and outn as a voltage (1 V per A). The copies carry the pair's DC and IF
* current; the RF current that the IF nodes shunt into the bench's capacitors is the
* bench's to add.
.subckt pairsense vmix ifp ifn vss outp outn
etop top vss vmix vss 1
ep bottomp vss ifp vss 1
en bottomn vss ifn vss 1
vp top copyp 0
vn top copyn 0
xloadp1 copyp midp vss rppd w=1e-6 l=17.14e-6 m=1 b=0
xloadp2 midp bottomp vss rppd w=1e-6 l=17.14e-6 m=1 b=0
xloadn1 copyn midn vss rppd w=1e-6 l=17.14e-6 m=1 b=0
xloadn2 midn bottomn vss rppd w=1e-6 l=17.14e-6 m=1 b=0
hp outp vss vp 1
hn outn vss vn 1
.ends pairsense
