// Trim DAC, input-referred
`timescale 1ns / 1ps
module trimdac (
    input  logic [5:0] code,
    output real        offset
);
    import sdm_parameters::*;

    real table_v[0:63];

    initial begin
        load("trim_offset_v");
        if (count != 64)
            $fatal(1, "trim_offset_v holds %0d values, 64 expected", count);
        for (int index = 0; index < 64; index++) table_v[index] = values[index];
    end

    assign offset = table_v[code];

endmodule
