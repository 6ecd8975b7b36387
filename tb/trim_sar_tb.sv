// ==========================================================================
//  trim_sar_tb.sv          Self-checking bench of the trim search
// ==========================================================================

`timescale 1ns / 1ps

module trim_sar_tb;

    // ----------------------------------------------------------------------
    //  Channel and comparator
    // ----------------------------------------------------------------------
    localparam real PERIOD     = 70_000.0;   // NCLK, ns
    localparam real STEP_UV    = 300.0;      // DAC step
    localparam real TAU        = 79_600.0;   // 2 kHz pole at typical, ns
    localparam real OFFSET_UV  = 4.0;        // comparator, input-referred
    localparam int  NOISE_NV   = 2_000;      // comparator noise, one sigma
    localparam int  SEARCH_MAX = 100;        // periods before a search is lost

    // The search takes 71 periods from the NCLK edge that takes TRIM,
    // and the null ends half a period after its eighth edge, since the
    // null controls change on falling edges.
    localparam real NULL_END   = 8.5 * PERIOD;
    localparam real SEARCH_LEN = 71.0 * PERIOD;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       load = 1'b0;
    logic [6:0] code_in = 7'd0;
    logic [6:0] code;
    logic       cmp_en, strobe, search, busy, done, nulling, freeze;

    trim_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .cmp     (cmp),
        .load    (load),
        .code_in (code_in),
        .code    (code),
        .cmp_en  (cmp_en),
        .strobe  (strobe),
        .search  (search),
        .busy    (busy),
        .done    (done),
        .nulling (nulling),
        .freeze  (freeze)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    int    failures = 0;
    int    searches = 0;
    string case_name = "start";

    task automatic fail(input string message);
        failures++;
        $display("FAIL %t [%s] %s", $realtime, case_name, message);
    endtask

    // Input-referred difference seen by the comparator (OUT against VMID
    // over the gain). The input sits on ACT while nulling is high, and
    // every trial sits half a step low while search is high.
    real pedestal_uv = 0.0;
    real target_uv = 0.0;
    real settle_from_uv = 0.0;
    real settle_start = 0.0;

    function automatic real channel_uv(input real at);
        return target_uv + (settle_from_uv - target_uv) * $exp(-(at - settle_start) / TAU);
    endfunction

    always @(code or search or nulling or pedestal_uv) begin
        settle_from_uv = channel_uv($realtime);
        settle_start   = $realtime;
        if (nulling)
            target_uv = 0.0;
        else
            target_uv = pedestal_uv - ($itor(code) - 64.0) * STEP_UV
                        + (search ? STEP_UV / 2.0 : 0.0);
    end

    // The comparator latches on the rising edge of strobe and holds its
    // answer until the next one. A compare_delay of zero gives the answer
    // in the same time step as the strobe edge. With cmp_en low its bias
    // is off, so the answer is X.
    integer seed = 7;
    real    compare_delay = 100.0;
    logic   decision;

    // search bookkeeping
    logic       in_search = 1'b0;
    int         strobes = 0;
    int         bit_index = 6;
    logic [6:0] trial = 7'd64;
    logic [6:0] decided = 7'd0;
    real        busy_rise = 0.0;
    real        code_change = 0.0;
    real        strobe_rise = 0.0;
    real        done_rise = 0.0;
    real        clk_edge = 0.0;

    always @(clk) clk_edge = $realtime;
    always @(code) code_change = $realtime;

    always @(posedge strobe) begin : comparator
        real noise_uv;
        strobe_rise = $realtime;
        noise_uv = $itor($dist_normal(seed, 0, NOISE_NV)) / 1000.0;
        decision = (channel_uv($realtime) + OFFSET_UV + noise_uv) > 0.0;
        if (!cmp_en)
            decision = 1'bx;
        if (compare_delay == 0.0)
            cmp = decision;
        else
            cmp <= #(compare_delay) decision;

        if (!in_search)
            fail("strobe outside a search");
        if (!cmp_en || nulling || !freeze)
            fail($sformatf("strobe with cmp_en %b, nulling %b, freeze %b", cmp_en, nulling, freeze));
        if (clk_edge != $realtime || clk !== 1'b1)
            fail("strobe not on a rising NCLK edge");
        if ($realtime - code_change < 8.0 * PERIOD - 1.0)
            fail($sformatf("trial %0d held %.2f periods before its strobe",
                           code, ($realtime - code_change) / PERIOD));
        if (code !== trial)
            fail($sformatf("trial code %0d, expected %0d", code, trial));
        strobes++;
    end

    always @(negedge strobe) begin
        if (rst_n && $realtime - strobe_rise != PERIOD)
            fail($sformatf("strobe %.2f periods wide", ($realtime - strobe_rise) / PERIOD));
    end

    // next trial after each decision
    always @(posedge clk) begin
        if (in_search && strobe) begin
            decided = trial;
            decided[bit_index] = decision;
            if (bit_index > 0) begin
                trial = decided;
                trial[bit_index - 1] = 1'b1;
            end else begin
                trial = decided;
            end
            bit_index--;
        end
    end

    // ----------------------------------------------------------------------
    //  Search, null and freeze sequence
    // ----------------------------------------------------------------------
    always @(posedge busy) begin
        in_search = 1'b1;
        busy_rise = $realtime;
        strobes   = 0;
        bit_index = 6;
        trial     = 7'd64;
        #1;
        if (code !== 7'd64 || done !== 1'b0 || search !== 1'b1 || cmp_en !== 1'b1)
            fail($sformatf("search start with code %0d, done %b, search %b, cmp_en %b",
                           code, done, search, cmp_en));
    end

    always @(nulling or freeze) begin
        if (rst_n && $realtime != clk_edge)
            fail($sformatf("nulling %b or freeze %b changed between NCLK edges", nulling, freeze));
    end

    always @(negedge nulling) begin
        if (rst_n && in_search && $realtime - busy_rise != NULL_END)
            fail($sformatf("null ended %.2f periods after the search started",
                           ($realtime - busy_rise) / PERIOD));
    end

    always @(posedge freeze) begin
        if (!in_search || nulling !== 1'b0 || $realtime - busy_rise != NULL_END)
            fail($sformatf("freeze rose %.2f periods into the search, nulling %b",
                           ($realtime - busy_rise) / PERIOD, nulling));
    end

    always @(negedge freeze) begin
        if (rst_n && (done !== 1'b1 || $realtime - done_rise != PERIOD / 2.0))
            fail($sformatf("freeze fell %.2f periods after done, done %b",
                           ($realtime - done_rise) / PERIOD, done));
    end

    // The null must hold while a search runs, up to its end.
    always @(posedge clk) begin
        #1;
        if (in_search && busy && $realtime - busy_rise > NULL_END && !freeze)
            fail("freeze low during the trials");
        if (in_search && busy && $realtime - busy_rise < NULL_END && $realtime - busy_rise > PERIOD / 2.0
            && !nulling)
            fail("nulling low during the null");
        if (!busy && !done && freeze)
            fail("freeze high outside a search");
    end

    always @(posedge done) begin
        done_rise = $realtime;
        #1;
        if (!in_search)
            fail("done without a search");
        else begin
            if (strobes != 7)
                fail($sformatf("%0d strobes in the search", strobes));
            if ($realtime - 1 - busy_rise != SEARCH_LEN)
                fail($sformatf("search took %.2f periods", ($realtime - 1 - busy_rise) / PERIOD));
            if (busy !== 1'b0 || search !== 1'b0 || cmp_en !== 1'b0)
                fail($sformatf("after done busy %b, search %b, cmp_en %b", busy, search, cmp_en));
            if (code !== decided)
                fail($sformatf("code %0d after done, comparator gave %0d", code, decided));
        end
        in_search = 1'b0;
    end

    always @(negedge rst_n) in_search = 1'b0;

    // search, null and freeze must stay off after done
    always @(posedge clk) begin
        if (done && !in_search && (busy || search || cmp_en || strobe || nulling))
            fail($sformatf("after done busy %b, search %b, cmp_en %b, strobe %b, nulling %b",
                           busy, search, cmp_en, strobe, nulling));
    end

    // ----------------------------------------------------------------------
    //  Reference search
    // ----------------------------------------------------------------------
    // Each trial keeps its bit when the input, half a step above the
    // trial code, is above zero at the comparator. Noise is left out,
    // because every case keeps at least 100 uV from a decision level.
    function automatic logic [6:0] reference_code(input real pedestal);
        logic [6:0] result;
        logic [6:0] candidate;
        result = 7'd0;
        for (int b = 6; b >= 0; b--) begin
            candidate = result | (7'd1 << b);
            if (pedestal - ($itor(candidate) - 64.0) * STEP_UV + STEP_UV / 2.0 + OFFSET_UV > 0.0)
                result = candidate;
        end
        return result;
    endfunction

    // ----------------------------------------------------------------------
    //  Stimulus tasks
    // ----------------------------------------------------------------------
    task automatic periods(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic reset_pulse();
        @(posedge clk);
        #(PERIOD / 5.0);
        rst_n = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        periods(2);
    endtask

    // a search must start, then end with done
    task automatic wait_done(output logic finished);
        logic started;
        started  = 1'b0;
        finished = 1'b0;
        for (int n = 0; n < SEARCH_MAX && !finished; n++) begin
            @(posedge clk);
            #1;
            started  = started || busy;
            finished = started && done;
        end
        if (!finished)
            fail($sformatf("no done within %0d periods", SEARCH_MAX));
    endtask

    // TRIM and LOAD change away from NCLK edges
    task automatic raise_trim();
        @(posedge clk);
        #(PERIOD / 4.0);
        start = 1'b1;
    endtask

    task automatic load_code(input logic [6:0] value);
        code_in = value;
        @(posedge clk);
        #(PERIOD / 3.0);
        load = 1'b1;
        periods(4);
        load = 1'b0;
    endtask

    // one search
    task automatic trim_search(input real pedestal, output logic [6:0] result);
        logic finished;
        pedestal_uv = pedestal;
        raise_trim();
        wait_done(finished);
        result = code;
        start = 1'b0;
        searches++;
        if (finished && code !== reference_code(pedestal))
            fail($sformatf("pedestal %.1f uV gave code %0d, reference %0d",
                           pedestal, code, reference_code(pedestal)));
        periods(3);
    endtask

    task automatic check_idle(input logic [6:0] expected, input logic expect_done,
                              input logic expect_nulling, input string where);
        if (code !== expected || done !== expect_done || busy !== 1'b0 || search !== 1'b0
            || cmp_en !== 1'b0 || strobe !== 1'b0 || freeze !== 1'b0 || nulling !== expect_nulling)
            fail($sformatf("%s: code %0d done %b busy %b search %b cmp_en %b strobe %b freeze %b nulling %b",
                           where, code, done, busy, search, cmp_en, strobe, freeze, nulling));
    endtask

    // ----------------------------------------------------------------------
    //  Cases
    // ----------------------------------------------------------------------
    initial begin
        logic [6:0] result;
        logic [6:0] read_code;
        logic       finished;

        $timeformat(-6, 1, " us", 12);

        #(PERIOD / 10.0);
        rst_n = 1'b0;
        periods(2);
        #(PERIOD / 3.0);
        rst_n = 1'b1;
        periods(2);

        // input on ACT from reset until a code is valid
        case_name = "reset";
        check_idle(7'd64, 1'b0, 1'b1, "after reset");
        periods(20);
        check_idle(7'd64, 1'b0, 1'b1, "idle after reset");

        // every code, on the code and 5 uV either side
        case_name = "codes";
        for (int k = 0; k < 128; k++) begin
            for (int side = -1; side <= 1; side++) begin
                real pedestal;
                pedestal = ($itor(k) - 64.0) * STEP_UV + 5.0 * side;
                if (reference_code(pedestal) != k)
                    fail($sformatf("reference gives %0d for code %0d", reference_code(pedestal), k));
                trim_search(pedestal, result);
                check_idle(result, 1'b1, 1'b0, "after the search");
            end
        end

        // beyond the DAC's span, and the specification's pedestals
        case_name = "range";
        trim_search(25_000.0, result);
        if (result !== 7'd127) fail($sformatf("+25 mV gave code %0d", result));
        trim_search(-25_000.0, result);
        if (result !== 7'd0) fail($sformatf("-25 mV gave code %0d", result));
        trim_search(-18_000.0, result);
        if (result !== 7'd4) fail($sformatf("-18 mV gave code %0d", result));
        trim_search(5_000.0, result);
        if (result !== 7'd81) fail($sformatf("+5 mV gave code %0d", result));
        trim_search(18_000.0, result);
        if (result !== 7'd124) fail($sformatf("+18 mV gave code %0d", result));

        // TRIM held high far past DONE gives one search
        case_name = "trim_held";
        pedestal_uv = 7_300.0;
        raise_trim();
        wait_done(finished);
        read_code = code;
        searches++;
        fork
            begin : watch
                @(posedge busy) fail("second search while TRIM stayed high");
            end
            periods(200);
        join_any
        disable watch;
        check_idle(read_code, 1'b1, 1'b0, "TRIM held high");
        if (read_code !== reference_code(7_300.0))
            fail($sformatf("held TRIM gave code %0d", read_code));
        start = 1'b0;
        periods(3);
        check_idle(read_code, 1'b1, 1'b0, "TRIM released");
        trim_search(-3_100.0, result);

        // search, read CODE, reset, load the read code
        case_name = "reset_load";
        trim_search(-11_450.0, read_code);
        reset_pulse();
        check_idle(7'd64, 1'b0, 1'b1, "after reset");
        load_code(read_code);
        #1;
        check_idle(read_code, 1'b0, 1'b0, "after load");
        periods(20);
        check_idle(read_code, 1'b0, 1'b0, "load held");
        code_in = 7'd3;
        periods(5);
        check_idle(read_code, 1'b0, 1'b0, "code_in changed without load");

        // LOAD during a search is ignored
        case_name = "load_in_search";
        pedestal_uv = 9_150.0;
        raise_trim();
        periods(30);
        load_code(7'd17);
        wait_done(finished);
        start = 1'b0;
        searches++;
        if (code !== reference_code(9_150.0))
            fail($sformatf("search with a LOAD in it gave code %0d", code));
        periods(5);
        check_idle(reference_code(9_150.0), 1'b1, 1'b0, "after a LOAD in the search");

        // reset in the middle of a search
        case_name = "reset_in_search";
        pedestal_uv = -6_600.0;
        raise_trim();
        periods(37);
        #(PERIOD / 7.0);
        rst_n = 1'b0;
        #1;
        check_idle(7'd64, 1'b0, 1'b1, "reset in a search");
        start = 1'b0;
        periods(3);
        check_idle(7'd64, 1'b0, 1'b1, "held in reset");
        #(PERIOD / 3.0);
        rst_n = 1'b1;
        periods(3);
        check_idle(7'd64, 1'b0, 1'b1, "after the reset");
        trim_search(-6_600.0, result);

        // comparator answers on the strobe edge, and late
        case_name = "answer_on_edge";
        compare_delay = 0.0;
        for (int k = 0; k < 128; k += 9)
            trim_search(($itor(k) - 64.0) * STEP_UV - 5.0, result);
        case_name = "answer_late";
        compare_delay = 0.9 * PERIOD;
        for (int k = 5; k < 128; k += 13)
            trim_search(($itor(k) - 64.0) * STEP_UV + 5.0, result);
        compare_delay = 100.0;

        // a new search after a load
        case_name = "search_after_load";
        load_code(7'd100);
        periods(2);
        check_idle(7'd100, 1'b0, 1'b0, "after load");
        trim_search(-15_000.0, result);

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog by count
    initial begin
        #(1000 * SEARCH_MAX * PERIOD);
        $display("trim_sar_tb: the bench did not finish");
        $fatal(1);
    end

endmodule
