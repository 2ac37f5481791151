* rc_tree_floating: RC tree with a floating capacitor between two branches
* The shape follows the RC tree with a floating capacitor of "An efficient DC-gain matched balanced truncation
* realization for VLSI interconnect circuit order reduction" (section 3, Fig. 1), whose output is the voltage
* across C7. The transcription of the paper keeps neither the drawing nor its values, so the branching and every
* value below are the project's own.
*
* The port in drives a trunk node n1 that splits in two. Branch a runs n1-n2-n3 with a short stub from n2 to n4.
* Branch b runs n1-n5-n6-out and ends at the leaf capacitor c7, across which the output out is read. The floating
* capacitor cf joins n3 on branch a to n6 on branch b.
*
* The values are of the size of a short routed net with a few pins: 80 ohm to 1.5 kohm between nodes, 3 fF to
* 20 fF at the nodes and 7 fF of coupling, with the long thin segments near the leaves. They are chosen for the
* test and not extracted. Every node except the port has a capacitor to ground, so the capacitance matrix is
* non-singular and the net has seven states. There is no resistive path to ground, so the DC gain from in to
* every node is exactly 1.
*> swing 1.8
*> training slews 20p 80p
*> training load out=1f
*> training load out=6f
*> unseen slews 35p 140p
*> unseen load out=2.5f
*> unseen load out=10f

* trunk
r1 in n1 80
c1 n1 0 5f

* branch a with its stub
r2 n1 n2 350
c2 n2 0 8f
r3 n2 n3 1.5k
c3 n3 0 12f
r4 n2 n4 600
c4 n4 0 3f

* branch b to the output
r5 n1 n5 250
c5 n5 0 6f
r6 n5 n6 900
c6 n6 0 10f
r7 n6 out 1.2k
c7 out 0 20f

* floating capacitor between the branches
cf n3 n6 7f
.end
