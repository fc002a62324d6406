// chopper control: divider, phase, enable and adc strobe, 1.2 v domain
module allrail_chopctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       chop,
    input  logic [1:0] div,
    output logic       chop_on,
    output logic       phase,
    output logic       sample
);

    logic       rst_meta, rst_sync;
    logic       chop_meta, chop_sync;
    logic [1:0] div_meta, div_sync, div_last, div_stable;
    logic [4:0] count;
    logic [4:0] reload;
    logic       boundary;
    logic       running, crossed;

    // reset asserted at once, released on the clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
        else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

    // chop and div may come from another clock domain
    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) begin
            {chop_sync, chop_meta} <= 2'b00;
            {div_sync, div_meta}   <= 4'b0000;
        end else begin
            {chop_sync, chop_meta} <= {chop_meta, chop};
            {div_sync, div_meta}   <= {div_meta, div};
        end

    // each bit of div settles on its own clock, so a change may show a mix of old and new bits for
    // one clock; div is taken only once two clocks agree
    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) {div_stable, div_last} <= 4'b0000;
        else begin
            div_last <= div_sync;
            if (div_sync == div_last) div_stable <= div_sync;
        end

    // half-period of 4, 8, 16 or 32 clocks; count is zero in its last clock
    assign boundary = (count == 5'd0);

    always_comb
        case (div_stable)
            2'd0:    reload = 5'd3;
            2'd1:    reload = 5'd7;
            2'd2:    reload = 5'd15;
            default: reload = 5'd31;
        endcase

    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) count <= 5'd3;
        else if (boundary) count <= reload;
        else count <= count - 5'd1;

    // chopping starts with a straight half and stops after a crossed one, so every
    // period the adc pairs is whole and the choppers rest straight
    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) begin
            running <= 1'b0;
            crossed <= 1'b0;
        end else if (boundary) begin
            if (!running) running <= chop_sync;
            else if (!crossed) crossed <= 1'b1;
            else begin
                crossed <= 1'b0;
                running <= chop_sync;
            end
        end

    // one clock wide, in the last clock of each chopped half-period
    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) sample <= 1'b0;
        else sample <= running && (count == 5'd1);

    // the choppers move half a clock after the strobe falls, so an adc that holds on that edge
    // still converts the settled output
    always_ff @(negedge clk or negedge rst_sync)
        if (!rst_sync) {chop_on, phase} <= 2'b00;
        else {chop_on, phase} <= {running, crossed};

endmodule
