* leaf netlists of the design sweep's knobs, with today's sizes
.subckt bias vdd vss iref ib_amp ib_ab ib_cmp ib_sense ib_dac
XM1 iref iref vss vss sg13_hv_nmos w=8u l=4u ng=2 m=1
XM2 ib_amp iref vss vss sg13_hv_nmos w=8u l=4u ng=2 m=1
XM3 ib_ab iref vss vss sg13_hv_nmos w=8u l=4u ng=2 m=1
XM6 ib_dac iref vss vss sg13_hv_nmos w=8u l=4u ng=2 m=1
.ends
.subckt comparator vdd vss inp inn hyst_en ib out
XM2 nb ib vdd vdd sg13_hv_pmos w=10u l=1u ng=2 m=1
XM14 hs nb vss vss sg13_hv_nmos w=22.4u l=1u ng=2 m=1
.ends
.subckt power_stage vdd vss gp gn sw
XMP sw gp vdd vdd sg13_hv_pmos w=270u l=0.5u ng=54 m=10
XMN sw gn vss vss sg13_hv_nmos w=120u l=0.6u ng=24 m=10
.ends
.subckt deadtime vdd vss in en sw gp gn
XMPP2 p2 p1 vdd vdd sg13_hv_pmos w=120u l=0.5u ng=12 m=1
XMNP2 p2 p1 vss vss sg13_hv_nmos w=45u l=0.6u ng=5 m=1
XMPP3 gp p2 vdd vdd sg13_hv_pmos w=600u l=0.5u ng=60 m=1
XMNP3 gp p2 vss vss sg13_hv_nmos w=240u l=0.6u ng=24 m=1
XMPA n2 armed vdd vdd sg13_hv_pmos w=60u l=0.5u ng=6 m=1
XMPG n2 gp vdd vdd sg13_hv_pmos w=240u l=0.5u ng=24 m=1
XMNG n2 gp k vss sg13_hv_nmos w=36u l=0.6u ng=4 m=1
XMNA k armed vss vss sg13_hv_nmos w=96u l=0.6u ng=10 m=1
XMPN3 gn n2 vdd vdd sg13_hv_pmos w=340u l=0.5u ng=34 m=1
XMNN3 gn n2 vss vss sg13_hv_nmos w=200u l=0.6u ng=20 m=1
.ends
