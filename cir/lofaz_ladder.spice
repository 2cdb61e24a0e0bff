.subckt lofaz_ladder vrefp vrefn ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 vss
* 25 ohm a segment: 260*0.5/8 + 2*35/8 heads = 25 ohm, 1.25 mA at 0.5 V
xr16 vrefp ref15 vss rppd w=8u l=0.5u b=0
xr15 ref15 ref14 vss rppd w=8u l=0.5u b=0
xr14 ref14 ref13 vss rppd w=8u l=0.5u b=0
xr13 ref13 ref12 vss rppd w=8u l=0.5u b=0
xr12 ref12 ref11 vss rppd w=8u l=0.5u b=0
xr11 ref11 ref10 vss rppd w=8u l=0.5u b=0
xr10 ref10 ref9 vss rppd w=8u l=0.5u b=0
xr9 ref9 ref8 vss rppd w=8u l=0.5u b=0
xr8 ref8 ref7 vss rppd w=8u l=0.5u b=0
xr7 ref7 ref6 vss rppd w=8u l=0.5u b=0
xr6 ref6 ref5 vss rppd w=8u l=0.5u b=0
xr5 ref5 ref4 vss rppd w=8u l=0.5u b=0
xr4 ref4 ref3 vss rppd w=8u l=0.5u b=0
xr3 ref3 ref2 vss rppd w=8u l=0.5u b=0
xr2 ref2 ref1 vss rppd w=8u l=0.5u b=0
xr1 ref1 vrefn vss rppd w=8u l=0.5u b=0
.ends
