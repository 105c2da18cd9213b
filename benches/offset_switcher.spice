* switcher of the offset bench

.subckt cavity_tracker_switcher vdd vss cmp sw_en_h sw vout gp gn

* Dead-time buffer's input inverter, the comparator's load
* The rest of the switcher is disabled through the search. Its inverter chain, following the
* comparator's slow decisions, took about two thirds of the run's time.
xmpi inb cmp vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xmni inb cmp vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1

.ends cavity_tracker_switcher
