// ==========================================================================
//  trim_sar_reset_tb.sv    Reset test with unknown and fixed inputs
// ==========================================================================

`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real PERIOD = 70_000.0;
    localparam int  CASES  = 4;
    localparam int  WIDTH  = 14;

    // case 0: inputs and clock at X
    // case 1: inputs at X, clock running
    // case 2: inputs at 0, clock running
    // case 3: inputs at 1, clock running
    logic              clock = 1'b0;
    logic              rst_n = 1'bx;
    logic [CASES-1:0]  clk;
    logic [CASES-1:0]  level;
    logic [WIDTH-1:0]  outputs [CASES];
    logic [WIDTH-1:0]  unknown [CASES];

    assign level = {1'b1, 1'b0, 1'bx, 1'bx};
    assign clk   = {clock, clock, clock, 1'bx};

    always #(PERIOD / 2.0) clock = ~clock;

    for (genvar n = 0; n < CASES; n++) begin : cases
        trim_sar dut (
            .clk     (clk[n]),
            .rst_n   (rst_n),
            .start   (level[n]),
            .cmp     (level[n]),
            .load    (level[n]),
            .code_in ({7{level[n]}}),
            .code    (outputs[n][13:7]),
            .cmp_en  (outputs[n][6]),
            .strobe  (outputs[n][5]),
            .search  (outputs[n][4]),
            .busy    (outputs[n][3]),
            .done    (outputs[n][2]),
            .nulling (outputs[n][1]),
            .freeze  (outputs[n][0])
        );
    end

    // an output bit that is ever X or Z at a check counts once
    task automatic sample(input int first, input int last);
        for (int n = first; n <= last; n++)
            for (int b = 0; b < WIDTH; b++)
                if (outputs[n][b] === 1'bx || outputs[n][b] === 1'bz)
                    unknown[n][b] = 1'b1;
    endtask

    initial begin
        int total;

        for (int n = 0; n < CASES; n++)
            unknown[n] = '0;

        // reset from power-up, checked at every edge while held
        #(PERIOD / 5.0);
        rst_n = 1'b0;
        #1;
        sample(0, CASES - 1);
        repeat (4) begin
            @(posedge clock) #1 sample(0, CASES - 1);
            @(negedge clock) #1 sample(0, CASES - 1);
        end

        // release between edges; the cases with X inputs are judged up to
        // the first edge after it, since their synchronisers then take X
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        #1;
        sample(0, CASES - 1);
        @(negedge clock) #1 sample(0, CASES - 1);

        // fixed inputs run on, and the inputs at 1 start a search
        repeat (100) begin
            @(posedge clock) #1 sample(2, 3);
            @(negedge clock) #1 sample(2, 3);
        end

        total = 0;
        for (int n = 0; n < CASES; n++) begin
            $display("case %0d: unknown output bits %b", n, unknown[n]);
            total += $countones(unknown[n]);
        end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
