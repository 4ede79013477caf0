## Notes

D of mfab_cfglat_1 drives the storage node through the pass gate while G is high, so its capacitance holds the gates of the forward and QN inverters and the diffusion of the pass and feedback devices. sg13g2_dlhq_1 takes D on an inverter first, which gives it the smaller D pin. The driver of D also charges the storage node of mfab_cfglat_1, so the energy of the data arc, which counts VDD only, leaves that charge out.

QN is left open in these benches because sg13g2_dlhq_1 has no such pin. Its inverter still switches, so the energy of a falling Q includes charging the QN node of the cell itself.
