* LO sources as a user drives the LO pins, 0 dBm per pin at peak 0.632 V open-circuit:
* kind 0, two 50 ohm sources in antiphase, DC-coupled (0 V DC)
* kind 1, the same through 10 pF DC blocks
* kind 2, the same through 100 pF DC blocks
* kind 3, one floating differential source, 2 x peak behind 100 ohm, common point open
* The floating source is the two antiphase sources with their common point left off ground
* (1e12 ohm), DC-coupled, so the pins take their DC level from the chip alone. The LO starts
* at delay, and stops at stop and starts again at restart where they are given; stop minus
* delay must be a whole number of LO periods, so that the second sine cancels the first.
.subckt losource lop lon kind=0 peak=0.632 delay=0 stop=1 restart=2
vp sourcep stopp dc 0 sin(0 {peak} 2.43g {delay})
vpstop stopp restartp dc 0 sin(0 {-peak} 2.43g {stop})
vprestart restartp common dc 0 sin(0 {peak} 2.43g {restart})
vn sourcen stopn dc 0 sin(0 {-peak} 2.43g {delay})
vnstop stopn restartn dc 0 sin(0 {peak} 2.43g {stop})
vnrestart restartn common dc 0 sin(0 {-peak} 2.43g {restart})
rp sourcep blockp 50
rn sourcen blockn 50
rdcp blockp lop {kind==1 || kind==2 ? 1e12 : 1m}
rdcn blockn lon {kind==1 || kind==2 ? 1e12 : 1m}
cblockp blockp lop {kind==1 ? 10p : 100p}
cblockn blockn lon {kind==1 ? 10p : 100p}
rcommon common 0 {kind==3 ? 1e12 : 1m}
.ends losource
