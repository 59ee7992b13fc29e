* hybrid: lumped model of the 61 GHz Lange quadrature hybrid (rovingbeam).
* Stands for the metal Lange coupler outside the drawn core; only L, K, C, R.
* Ports: IN input, ISO isolated port (terminated in 50 ohm rppd outside), I and Q
* outputs (Q lags I by 90 deg), VSS ground. All ports 50 ohm.
*
* Model: a quarter-wave 3 dB coupled-line pair (Lange = TEM coupled lines), cut into
* N = 3 lumped pi sections of 30 deg each at f0 = 61 GHz (w0 = 3.833e11 rad/s).
*   voltage coupling c = 0.7071 -> Z0e = 50*sqrt((1+c)/(1-c)) = 120.7 ohm, Z0o = 20.71 ohm
*   per section (pi, 30 deg):  Lmode = Zmode*sin(30)/w0,  end C = tan(15)/(w0*Zmode)
*     Le = 157.5 pH, Lo = 27.0 pH -> L = (Le+Lo)/2 = 92.2 pH, k = (Le-Lo)/(Le+Lo) = 0.707
*     Ce = 5.79 fF (to ground), Co = 33.8 fF = Cg + 2 Cm -> Cm = 13.98 fF (line to line)
*   inner nodes carry two section ends (2x the end values).
* Losses: every inductor has Q = 15 at 61 GHz: series R = w0*L/15
*   (92.2 pH -> 2.357 ohm; 17 pH -> 0.435 ohm). Capacitors are taken as lossless.
* The odd mode sees the same R on a (1-k) smaller inductance, so loss skews the
* quadrature by about +3.7 deg; a 17 pH phase-trim line on the coupled (I) port brings
* it back to 90 +- 0.3 deg over 57 to 64 GHz (a real Lange gets this from the lengths
* of its output leads).
.subckt hybrid IN ISO I Q VSS
* line A (direct): IN -> a1 -> a2 -> Q (through port)
La1 IN  ra1 92.24p
Ra1 ra1 a1  2.357
La2 a1  ra2 92.24p
Ra2 ra2 a2  2.357
La3 a2  ra3 92.24p
Ra3 ra3 Q   2.357
* line B (coupled): b0 (coupled port) -> b1 -> b2 -> ISO
Lb1 b0  rb1 92.24p
Rb1 rb1 b1  2.357
Lb2 b1  rb2 92.24p
Rb2 rb2 b2  2.357
Lb3 b2  rb3 92.24p
Rb3 rb3 ISO 2.357
* magnetic coupling of the finger pairs: k = c for equal even/odd phase velocity
K1 La1 Lb1 0.7071
K2 La2 Lb2 0.7071
K3 La3 Lb3 0.7071
* capacitance to ground (even mode) and between the lines (odd mode)
Cga0 IN  VSS 5.792f
Cga1 a1  VSS 11.58f
Cga2 a2  VSS 11.58f
Cga3 Q   VSS 5.792f
Cgb0 b0  VSS 5.792f
Cgb1 b1  VSS 11.58f
Cgb2 b2  VSS 11.58f
Cgb3 ISO VSS 5.792f
Cm0 IN b0  13.98f
Cm1 a1 b1  27.96f
Cm2 a2 b2  27.96f
Cm3 Q  ISO 13.98f
* phase trim on the coupled output (Q 15)
Lt b0 rt 17p
Rt rt I  0.435
.ends hybrid
