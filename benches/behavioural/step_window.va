// Time step window
`include "disciplines.vams"

module step_window(limit);
    input limit;
    electrical limit;

    // step limit in ps, read as a voltage, and none where it is below half a picosecond
    parameter real unit = 1e-12 from (0:inf);

    analog begin
        if (V(limit) > 0.5)
            $bound_step(V(limit) * unit);
    end
endmodule
