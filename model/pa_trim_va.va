// -----------------------------------------------------------------------------
// pa_trim_va.va : trim bank, capacitance and loss per code
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module pa_trim_va(d, s);
    inout d, s;
    electrical d, s;
    electrical x;

    (*type="instance"*) parameter integer code = 0 from [0:7];

    // capacitance and series resistance of each code
    parameter real c0 = 100e-15 from (0:inf);
    parameter real c1 = 100e-15 from (0:inf);
    parameter real c2 = 100e-15 from (0:inf);
    parameter real c3 = 100e-15 from (0:inf);
    parameter real c4 = 100e-15 from (0:inf);
    parameter real c5 = 100e-15 from (0:inf);
    parameter real c6 = 100e-15 from (0:inf);
    parameter real c7 = 100e-15 from (0:inf);
    parameter real r0 = 1.0 from (0:inf);
    parameter real r1 = 1.0 from (0:inf);
    parameter real r2 = 1.0 from (0:inf);
    parameter real r3 = 1.0 from (0:inf);
    parameter real r4 = 1.0 from (0:inf);
    parameter real r5 = 1.0 from (0:inf);
    parameter real r6 = 1.0 from (0:inf);
    parameter real r7 = 1.0 from (0:inf);

    real c, r;

    analog begin
        case (code)
            0: begin c = c0; r = r0; end
            1: begin c = c1; r = r1; end
            2: begin c = c2; r = r2; end
            3: begin c = c3; r = r3; end
            4: begin c = c4; r = r4; end
            5: begin c = c5; r = r5; end
            6: begin c = c6; r = r6; end
            default: begin c = c7; r = r7; end
        endcase
        I(d, x) <+ V(d, x) / r;
        I(x, s) <+ ddt(c * V(x, s));
    end
endmodule
