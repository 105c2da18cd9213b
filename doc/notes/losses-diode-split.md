# Edge conduction counted as body-diode loss

The first loss split counted a power switch's power as diode loss while its own gate was beyond half of vdd on the off side. On a short copy of the envelope deck at typ (working tree of 2026-12-21, extracted op-amp, window 9.1 to 10.1 us) that filed 0.56 mW of PMOS channel power as diode loss. The hv PMOS conducts well before gp falls to half of vdd, so that power belongs to the edges.

The split now follows the switch node, as the bench's diode time does: the NMOS power counts as diode loss while sw is more than 0.4 V below vss, and the PMOS power while sw is more than 0.4 V above vdd. The same run then reads 2.15 mW of diode loss, of which 1.98 mW is reverse current in the NMOS channel with gn at 0 V and 0.17 mW is its drain junction. sw never rose 0.4 V above vdd there.
