module allrail_chopctl_reset_tb;

    localparam int PERIOD = 250;
    localparam int QUIET_CLOCKS = 16;
    localparam int CHOP_CLOCKS = 300;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       chop;
    logic [1:0] div;
    wire        chop_on, phase, sample;

    allrail_chopctl dut (
        .clk(clk),
        .rst_n(rst_n),
        .chop(chop),
        .div(div),
        .chop_on(chop_on),
        .phase(phase),
        .sample(sample)
    );

    always #(PERIOD / 2) clk = ~clk;

    int unknown_outputs = 0;
    int reset_failures = 0;
    int checked_samples = 0;
    int patterns = 0;

    // Icarus 13 finds a concatenation of nets unknown under $isunknown even when every bit is
    // known, so the outputs are copied to a variable first.
    logic [2:0] outputs;

    // a known output must also hold its reset value while quiet is set
    task automatic check(input logic quiet, input string where);
        checked_samples++;
        outputs = {chop_on, phase, sample};
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("unknown output at %0t, %s: chop_on %b phase %b sample %b",
                         $time, where, chop_on, phase, sample);
        end else if (quiet && outputs != 3'b000) begin
            reset_failures++;
            if (reset_failures <= 20)
                $display("not at reset value at %0t, %s: chop_on %b phase %b sample %b",
                         $time, where, chop_on, phase, sample);
        end
    endtask

    function automatic logic level(input int code);
        case (code % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // before reset
    task automatic drive_before(input int kind, input int step);
        case (kind)
            0: begin rst_n = 1'bx; chop = 1'bx; div = 2'bxx; end
            1: begin rst_n = 1'bz; chop = 1'bz; div = 2'bzz; end
            2: begin rst_n = 1'b1; chop = 1'bx; div = 2'bx1; end
            3: begin
                rst_n = level(step + 1);
                chop = level(step + 2);
                div = {level(step), level(step + 3)};
            end
            default: begin rst_n = 1'b1; chop = 1'b1; div = patterns % 4; end
        endcase
    endtask

    // while rst_n is low
    task automatic drive_during(input int kind, input int step);
        case (kind)
            0: begin chop = 1'bx; div = 2'bxx; end
            1: begin chop = 1'bz; div = 2'bzz; end
            default: begin chop = level(step); div = {level(step + 1), level(step + 2)}; end
        endcase
    endtask

    int held;
    int before_clocks;
    int step;
    logic started;

    initial begin
        for (int prelude = 0; prelude < 5; prelude++)
            for (int hold_kind = 0; hold_kind < 3; hold_kind++)
                for (int index = 0; index < 4; index++) begin
                    held = index == 3 ? 5 : index;
                    patterns++;
                    step = 0;

                    before_clocks = prelude == 4 ? 100 + 7 * patterns : 5;
                    repeat (before_clocks) begin
                        @(negedge clk);
                        drive_before(prelude, step++);
                        @(posedge clk);
                        #10 drive_before(prelude, step++);
                    end

                    // rst_n falls away from either clock edge, and with no clock edge at all
                    // before it rises when held is 0
                    @(negedge clk);
                    #(20 + 13 * (patterns % 7));
                    rst_n = 1'b0;
                    drive_during(hold_kind, step++);
                    #1 check(1'b1, "just after rst_n fell");
                    repeat (held) begin
                        @(posedge clk);
                        #10 drive_during(hold_kind, step++);
                        check(1'b1, "rst_n low after a rising edge");
                        @(negedge clk);
                        drive_during(hold_kind, step++);
                        check(1'b1, "rst_n low");
                    end

                    if (held == 0) #5;
                    else @(negedge clk);
                    chop = 1'b0;
                    div = patterns % 4;
                    #1 rst_n = 1'b1;
                    #1 check(1'b1, "just after rst_n rose");
                    repeat (QUIET_CLOCKS) begin
                        @(negedge clk);
                        check(1'b1, "released with chop low");
                    end

                    chop = 1'b1;
                    started = 1'b0;
                    repeat (CHOP_CLOCKS) begin
                        @(negedge clk);
                        check(1'b0, "released with chop high");
                        if (chop_on === 1'b1) started = 1'b1;
                    end
                    if (!started) begin
                        reset_failures++;
                        $display("no chopping after reset in pattern %0d", patterns);
                    end
                end

        $display("patterns = %0d", patterns);
        $display("checked_samples = %0d", checked_samples);
        $display("reset_failures = %0d", reset_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
