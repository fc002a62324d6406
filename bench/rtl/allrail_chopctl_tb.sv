module allrail_chopctl_tb;

    localparam int PERIOD = 250;
    localparam int RANDOM_CLOCKS = 60000;
    localparam int WAIT_LIMIT = 400;
    localparam int REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       chop = 1'b0;
    logic [1:0] div = 2'd0;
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

    int failures = 0;
    int checked_clocks = 0;
    int halves_checked = 0;
    int runs_checked = 0;
    int resets_checked = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("miss at %0t, clock %0d: %s", $time, checked_clocks, what);
    endtask

    // reference model
    // The block leaves reset on the third clock after rst_n rises, and sees chop and div two
    // clocks after they change; div is taken once two synchronised clocks agree, one clock
    // later still. Reset holds div at 0, so the first half-period is always the
    // shortest one, and it starts in the clock where the synchronised reset releases.
    int         reset_edges;
    logic [1:0] chop_delay;
    logic [1:0] div_delay [2];
    logic       chop_taken;
    logic [1:0] div_taken;
    logic [1:0] div_last, div_stable;
    int         half_length;
    int         elapsed;
    int         halves;
    logic       model_on, model_phase, model_sample;

    task automatic model_reset();
        reset_edges = 0;
        chop_delay = 2'b00;
        div_delay[0] = 2'd0;
        div_delay[1] = 2'd0;
        div_last = 2'd0;
        div_stable = 2'd0;
        half_length = 4;
        elapsed = 0;
        halves = 0;
        model_on = 1'b0;
        model_phase = 1'b0;
        model_sample = 1'b0;
    endtask

    task automatic model_clock();
        chop_taken = chop_delay[1];
        div_taken = div_stable;
        if (div_delay[1] == div_last) div_stable = div_delay[1];
        div_last = div_delay[1];
        chop_delay = {chop_delay[0], chop};
        div_delay[1] = div_delay[0];
        div_delay[0] = div;

        elapsed++;
        if (elapsed == half_length) begin
            elapsed = 0;
            half_length = 4 << div_taken;
            if (model_on) begin
                halves++;
                if (halves % 2 == 0 && !chop_taken) model_on = 1'b0;
            end else if (chop_taken) begin
                model_on = 1'b1;
                halves = 0;
            end
        end

        model_phase = model_on && (halves % 2 == 1);
        model_sample = model_on && (elapsed == half_length - 1);
    endtask

    initial model_reset();

    always @(posedge clk or negedge rst_n)
        if (!rst_n) model_reset();
        else if (reset_edges < 2) reset_edges++;
        else model_clock();

    // comparison and monitors, just after each falling edge, where chop_on and phase take the
    // values the model set on the rising edge before it
    logic last_on = 1'b0;
    logic last_sample = 1'b0;
    int   since_sample = -1;
    int   run_samples = 0;

    always @(negedge clk) begin
        #1;
        checked_clocks++;
        if (chop_on !== model_on || phase !== model_phase || sample !== model_sample)
            fail($sformatf("chop_on %b phase %b sample %b, expected %b %b %b (div %0d, half %0d, clock %0d of it)",
                           chop_on, phase, sample, model_on, model_phase, model_sample,
                           div, half_length, elapsed));

        if (sample === 1'b1 && last_sample === 1'b1) fail("sample longer than one clock");
        if (sample === 1'b1 && chop_on !== 1'b1) fail("sample while not chopping");
        if (phase === 1'b1 && chop_on !== 1'b1) fail("crossed while not chopping");

        if (chop_on === 1'b1 && last_on !== 1'b1) begin
            since_sample = -1;
            run_samples = 0;
        end
        if (chop_on === 1'b1 && since_sample >= 0) since_sample++;
        if (sample === 1'b1) begin
            if (since_sample > 0) begin
                halves_checked++;
                if (since_sample != 4 && since_sample != 8 && since_sample != 16 && since_sample != 32)
                    fail($sformatf("half-period of %0d clocks", since_sample));
                else if (since_sample != half_length)
                    fail($sformatf("half-period of %0d clocks, expected %0d", since_sample, half_length));
            end
            since_sample = 0;
            run_samples++;
        end
        if (chop_on === 1'b0 && last_on === 1'b1) begin
            runs_checked++;
            if (run_samples % 2 != 0) fail($sformatf("chopping stopped after %0d half-periods", run_samples));
        end

        last_on = chop_on;
        last_sample = sample;
    end

    // the choppers move only on falling edges, half a clock after a strobe ends
    logic phase_before, on_before;

    always @(posedge clk) begin
        phase_before = phase;
        on_before = chop_on;
        #1;
        if (rst_n === 1'b1 && (phase !== phase_before || chop_on !== on_before))
            fail("chopper moved on a rising clock edge");
    end

    // a reset ends the run without a whole period
    always @(negedge rst_n) begin
        last_on = 1'b0;
        last_sample = 1'b0;
        since_sample = -1;
        run_samples = 0;
    end

    // stimulus, changed on the falling edge
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic await_half(input logic on, input logic crossed);
        int waited = 0;
        do begin
            @(negedge clk);
            waited++;
        end while (!(elapsed == 0 && model_on == on && model_phase == crossed) && waited < WAIT_LIMIT);
        if (waited >= WAIT_LIMIT) fail("stimulus waited too long for a half-period boundary");
    endtask

    task automatic await_on(input logic on);
        int waited = 0;
        while (model_on != on && waited < WAIT_LIMIT) begin
            @(negedge clk);
            waited++;
        end
        if (waited >= WAIT_LIMIT) fail("stimulus waited too long for chopping to change");
    endtask

    // rst_n falls offset after a falling clock edge, and the outputs must clear at once
    task automatic reset_pulse(input int offset, input int held);
        @(negedge clk);
        #(offset);
        rst_n = 1'b0;
        #1;
        resets_checked++;
        if (chop_on !== 1'b0 || phase !== 1'b0 || sample !== 1'b0)
            fail($sformatf("outputs %b %b %b just after reset", chop_on, phase, sample));
        repeat (held) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    logic [31:0] state = 32'h5eed_c40c;

    function automatic logic [31:0] next_random();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    logic [31:0] draw;
    int          width;

    // from a falling edge, never at the rising edge itself (half a period later)
    function automatic int edge_offset(input int index);
        case (index % 5)
            0:       return 1;
            1:       return 60;
            2:       return 124;
            3:       return 126;
            default: return 249;
        endcase
    endfunction

    initial begin
        clocks(3);
        rst_n = 1'b1;
        clocks(8);

        // every division, a few periods each
        for (int d = 0; d < 4; d++) begin
            div = d;
            chop = 1'b1;
            clocks(6 * (8 << d));
            chop = 1'b0;
            await_on(1'b0);
            clocks(8 << d);
        end

        // chop raised and lowered at every clock of a period
        for (int d = 0; d < 4; d++) begin
            div = d;
            clocks(2 * (8 << d));
            for (int offset = 0; offset <= 2 * (4 << d) + 1; offset++) begin
                await_half(1'b0, 1'b0);
                clocks(offset);
                chop = 1'b1;
                await_on(1'b1);
                await_half(1'b1, 1'b0);
                await_half(1'b1, 1'b0);
                clocks(offset);
                chop = 1'b0;
                await_on(1'b0);
                clocks(4 << d);
            end
        end

        // chop pulses of one to three clocks, at every clock of a half-period
        for (int d = 0; d < 4; d++) begin
            div = d;
            for (width = 1; width <= 3; width++)
                for (int offset = 0; offset < (4 << d); offset++) begin
                    await_half(1'b0, 1'b0);
                    clocks(offset);
                    chop = 1'b1;
                    clocks(width);
                    chop = 1'b0;
                    clocks(3 * (8 << d));
                    await_on(1'b0);
                end
        end

        // div changed at every clock of a half-period while chopping
        chop = 1'b1;
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                if (from != to)
                    for (int offset = 0; offset < (4 << from); offset++) begin
                        div = from;
                        clocks(3);
                        await_half(1'b1, 1'b0);
                        await_half(1'b1, 1'b1);
                        clocks(offset);
                        div = to;
                        clocks(3 * (4 << to) + (4 << from));
                    end
        chop = 1'b0;
        await_on(1'b0);

        // div's two bits changed one clock apart, as from another clock domain; the mixed value
        // in between must never set a half-period
        chop = 1'b1;
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                if ((from ^ to) == 3)
                    for (int offset = 0; offset < (4 << from); offset++) begin
                        div = from;
                        clocks(3);
                        await_half(1'b1, 1'b0);
                        clocks(offset);
                        div[1] = to[1];
                        clocks(1);
                        div[0] = to[0];
                        clocks(3 * (4 << to) + (4 << from));
                    end
        chop = 1'b0;
        await_on(1'b0);

        // long runs at each division
        for (int d = 0; d < 4; d++) begin
            div = d;
            chop = 1'b1;
            clocks(4000);
            chop = 1'b0;
            await_on(1'b0);
            clocks(40);
        end

        // reset while chopping, at several points of the period and of the clock
        for (int d = 0; d < 4; d++) begin
            div = d;
            chop = 1'b1;
            for (int point = 0; point < 2 * (4 << d); point += 1 + d) begin
                await_half(1'b1, 1'b0);
                clocks(point);
                reset_pulse(edge_offset(point), 1 + point % 3);
                clocks(3 * (8 << d));
            end
            chop = 1'b0;
            await_on(1'b0);
        end

        // random chop, div and reset
        for (int clock = 0; clock < RANDOM_CLOCKS; clock++) begin
            @(negedge clk);
            draw = next_random();
            if (draw[5:0] == 6'd0) chop = ~chop;
            if (draw[13:6] == 8'd0) div = draw[15:14];
            if (draw[31:21] == 11'd0) reset_pulse(1 + draw[20:16] * 7, 1 + draw[17:16]);
        end

        chop = 1'b0;
        clocks(100);

        $display("checked_clocks = %0d", checked_clocks);
        $display("halves_checked = %0d", halves_checked);
        $display("runs_checked = %0d", runs_checked);
        $display("resets_checked = %0d", resets_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
