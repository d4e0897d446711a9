// Reset testbench of tline_ctrl

module tb_reset;

    // clocks: 125 MHz reference, divider output near it with a phase offset
    localparam realtime REF_HALF = 4000.0;
    localparam realtime DIV_HALF = 4000.0;
    localparam int      CYCLES   = 2600;
    localparam int      OUTPUT_BITS = 17;

    logic       ref_clock = 1'b0;
    logic       rst_n = 1'b1;
    logic       div_source = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    wire  [7:0] reg_rdata;
    wire  [3:0] band;
    wire        hold;
    wire        div_rstb;
    wire        bias_en;
    wire        lock;
    wire        cal_fail;
    wire        div_clk;

    // the divider stops while held in reset
    assign div_clk = div_source & div_rstb;

    tline_ctrl control (
        .\ref      (ref_clock),
        .rst_n     (rst_n),
        .div_clk   (div_clk),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .band      (band),
        .hold      (hold),
        .div_rstb  (div_rstb),
        .bias_en   (bias_en),
        .lock      (lock),
        .cal_fail  (cal_fail)
    );

    always #(REF_HALF) ref_clock = !ref_clock;

    initial begin
        #(1234.0);
        forever #(DIV_HALF) div_source = !div_source;
    end

    // sample every output bit on both reference edges once reset is asserted
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    logic                   armed = 1'b0;
    int                     samples = 0;
    int                     ref_cycles = 0;

    assign outputs = {reg_rdata, band, hold, div_rstb, bias_en, lock, cal_fail};

    always @(ref_clock) begin
        if (ref_clock)
            ref_cycles++;
        if (armed) begin
            samples++;
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                    if (!unknown[index])
                        $display("unknown bit %0d at %0t ps", index, $realtime);
                    unknown[index] = 1'b1;
                end
        end
    end

    // cycle the read address so every register is read
    always @(negedge ref_clock)
        if (!reg_we)
            reg_addr <= reg_addr + 3'd1;

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clock);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clock);
        reg_we    = 1'b0;
    endtask

    initial begin
        // power up with unknown flops, then assert reset between clock edges
        #(21300.0);
        rst_n = 1'b0;
        armed = 1'b1;
        #(96700.0);
        rst_n = 1'b1;

        // run into the search and reset again in its middle
        repeat (700) @(posedge ref_clock);
        #(1700.0);
        rst_n = 1'b0;
        #(40000.0);
        rst_n = 1'b1;

        // run through the search and tracking, then disable and enable
        repeat (CYCLES) @(posedge ref_clock);
        write_register(3'd0, 8'h00);
        repeat (20) @(posedge ref_clock);
        write_register(3'd1, 8'h05);
        write_register(3'd0, 8'h07);
        repeat (400) @(posedge ref_clock);

        $display("ref_cycles = %0d", ref_cycles);
        $display("states_seen lock=%0b cal_fail=%0b band=%0d", lock, cal_fail, band);
        $display("samples = %0d", samples);
        $display("unknown_bits = %0d", $countones(unknown));
        $finish;
    end

endmodule
