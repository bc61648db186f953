Replica cell that could not float in time
=========================================

The first replica rewrote its read cell to 1 whenever ``pre`` was low and let it float for
the read, so that it took the same RWL coupling as a fresh 1 in the array. Once the write
wordline driver closes slowly (see the note on the storage node kick), the replica's gate
was still closing when its RWL fell. In the read-access bench at tt the replica cell sat at
1.78 V at SAE against 1.70 V for the array cell, and SAE came early at every corner. A
gate that opened again at the end of the read would also have let the RWL step lift the
floating replica node to about 2 V.

The replica's read cell is now held at 1 through a write gate that is always open, so its
node never floats and stays inside the models. Its row holds 0 and loads the replica RWL as
an array row does. With the coupling of a fresh 1 now only 0.11 to 0.18 V (the larger node),
the held cell runs a little faster than a floating one, and the decision level that the
retention bench finds for each cell takes that in.
