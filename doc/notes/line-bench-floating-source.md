# Line bench printed nothing

The first line bench drove the ladder with an AC current source between ta and tb and left the centre tap free. With no path to ground ngspice found the matrix singular and printed no values. The centre tap is now tied to ground, which is where vcc holds it in the macro, and the bench fails with a message whenever the impedance cannot be read back.
