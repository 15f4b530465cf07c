* heldreset-tables test deck (no kit models): an RC driven by V1, and a ring of one ideal
* comparator (B1) and an RC of 1 ohm and 1 fF that runs only while EN is high.  While EN stays low the
* deck is a plain RC; once EN rises through 0.9 V the comparator's loop has no solution and
* ngspice 45 stops the transient with "Timestep too small ... trouble with node "fb"".
V1 in 0 pwl(0 0 1 0)
Ven en 0 pwl(0 0 1 0)
R1 in out 1k
C1 out 0 1p
B1 fb 0 V = (v(fb2) > 0.9 && v(en) > 0.9) ? 0 : 1.8
R2 fb fb2 1
C2 fb2 0 1f
.control
{control}
.endc
.end
