// ==========================================================================
//  trim_sar_cosim.sv       trim_sar wrapper for ngspice d_cosim
// ==========================================================================

`timescale 1ns / 1ps

// d_cosim maps a vector port MSB first, so the first XSPICE node of each
// list is bit 11. Keep one input and one output vector because the
// co-simulator may reorder separate ports.
//
//   bit   digital_in    digital_out
//   11    clk           code[6]
//   10    rst_n         code[5]
//    9    start         code[4]
//    8    cmp           code[3]
//    7    load          code[2]
//    6    code_in[6]    code[1]
//    5    code_in[5]    code[0]
//    4    code_in[4]    cmp_en
//    3    code_in[3]    strobe
//    2    code_in[2]    search
//    1    code_in[1]    busy
//    0    code_in[0]    done

module trim_sar_cosim (
    input  wire [11:0] digital_in,
    output wire [11:0] digital_out
);

    trim_sar sar (
        .clk     (digital_in[11]),
        .rst_n   (digital_in[10]),
        .start   (digital_in[9]),
        .cmp     (digital_in[8]),
        .load    (digital_in[7]),
        .code_in (digital_in[6:0]),
        .code    (digital_out[11:5]),
        .cmp_en  (digital_out[4]),
        .strobe  (digital_out[3]),
        .search  (digital_out[2]),
        .busy    (digital_out[1]),
        .done    (digital_out[0])
    );

endmodule
