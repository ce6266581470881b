`include "disciplines.vams"

module antifuse(p, n);
    inout p, n;
    electrical p, n;

    // cell resistance, from about 150 ohm (programmed) to above 200 Mohm (blank)
    (* type="instance" *) parameter real r = 1e9 from (0:inf);
    // plate capacitance of the metal-to-metal stack
    (* type="instance" *) parameter real c = 0.5e-15 from [0:inf);

    analog begin
        I(p, n) <+ V(p, n) / r;
        I(p, n) <+ c * ddt(V(p, n));
    end
endmodule
