// ==========================================================================
//  trim_sar_cosim.sv       trim_sar wrapper for ngspice d_cosim
// ==========================================================================

`timescale 1ns / 1ps

// d_cosim maps a vector port MSB first, so the first XSPICE node of each
// list is the top bit. Keep one input and one output vector because the
// co-simulator may reorder separate ports.
//
//   bit   digital_in    digital_out
//   13                  code[6]
//   12                  code[5]
//   11    clk           code[4]
//   10    rst_n         code[3]
//    9    start         code[2]
//    8    cmp           code[1]
//    7    load          code[0]
//    6    code_in[6]    cmp_en
//    5    code_in[5]    strobe
//    4    code_in[4]    search
//    3    code_in[3]    busy
//    2    code_in[2]    done
//    1    code_in[1]    nulling
//    0    code_in[0]    freeze

module trim_sar_cosim (
    input  wire [11:0] digital_in,
    output wire [13:0] digital_out
);

    trim_sar sar (
        .clk     (digital_in[11]),
        .rst_n   (digital_in[10]),
        .start   (digital_in[9]),
        .cmp     (digital_in[8]),
        .load    (digital_in[7]),
        .code_in (digital_in[6:0]),
        .code    (digital_out[13:7]),
        .cmp_en  (digital_out[6]),
        .strobe  (digital_out[5]),
        .search  (digital_out[4]),
        .busy    (digital_out[3]),
        .done    (digital_out[2]),
        .nulling (digital_out[1]),
        .freeze  (digital_out[0])
    );

endmodule
