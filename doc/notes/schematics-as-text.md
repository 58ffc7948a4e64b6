# How the leaf schematics were written

The leaf cells (`xschem/*.sch`, `*.sym`) are xschem text: kit devices and kit std cells placed on a grid, each pin
tied by a `lab_pin` label placed on its pin point, ports as ipin/opin/iopin, a text beside each device with the
reason for its size, `parax_cap` for each estimated wire load. In this first landing the workers typed that text
with small placement scripts of their own in their scratch folders (a device list in, labels on the pin points
out); those scripts are not part of the project, are not committed and are not run by the build. From here on
the `.sch` files are the sources and are edited as text (or in xschem); nothing regenerates them.

Found on the way: xschem takes a cell's `.subckt` port order from its `.sym` pin order, not from the port pins in
the `.sch`; every cell's `.sym` pins were written in the order its instances use (checked against `make`'s
netlists).
