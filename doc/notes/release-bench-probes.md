# Release bench on the drawn ring

The first `make signoff` with the ring extracted voided every run of the
release bench: ngspice found no vector xdut.xring.x1.tg. The extracted ring
is flat, so a stage's inner net is x1_tg inside it. signoff renames such
probes only where the drawn cell is instantiated in the deck itself, and the
bench reached the ring through the top cell, one level further down.

Fix: the release bench instantiates the top cell's four blocks itself, with
the same nets as the top cell, so the ring is a deck-level instance and its
tail gates are probed by their schematic names on both netlists. The tail
gates are read into six vectors before the stage loop, because a name built
inside the loop is not renamed. The bench ran again on the extracted ring at
every corner and both supplies in the next `make signoff`.
