// Locked-state testbench of the routed tline_ctrl

`timescale 1ps/1ps

module tb_locked;
    parameter REF_PERIOD    = 7800;
    parameter BAND_STEP     = 0.01;
    parameter BAND_CENTRE   = 9.5;
    parameter LOCK_LIMIT    = 4000;
    parameter WAIT_CYCLES   = 64;
    parameter WINDOW_CYCLES = 2048;
    parameter SLIP_LIMIT    = 16;
    parameter VCD_FILE      = "locked.vcd";

    // The netlist's port is named ref, a keyword in SystemVerilog, so this file and the netlist
    // are compiled as Verilog-2005.
    reg        ref_clock = 1'b0;
    reg        rst_n     = 1'b0;
    reg        div_clk   = 1'b0;
    reg  [2:0] reg_addr  = 3'd2;
    reg  [7:0] reg_wdata = 8'd0;
    reg        reg_we    = 1'b0;
    wire [7:0] reg_rdata;
    wire [3:0] band;
    wire       hold, div_rstb, bias_en, lock, cal_fail;

    integer cycle;
    integer locked_cycles;
    integer swallow = 0;

    tline_ctrl dut (
        .ref(ref_clock), .rst_n(rst_n), .div_clk(div_clk), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .reg_rdata(reg_rdata), .band(band), .hold(hold), .div_rstb(div_rstb),
        .bias_en(bias_en), .lock(lock), .cal_fail(cal_fail));

    // drive the reference
    always #(REF_PERIOD / 2) ref_clock = !ref_clock;

    // divide the oscillator by 32
    // While hold is high the oscillator runs 32 times faster than the reference by 1% a code below
    // code 9.5. Once the loop runs it sits at exactly 32 times the reference, and the divided edges
    // trail the reference's by a quarter period, so that the zero-delay netlist has no race at the
    // sampling flops. A slip swallows divided edges.
    always begin
        div_clk = 1'b0;
        wait (div_rstb === 1'b1);
        while (div_rstb === 1'b1) begin
            if (hold !== 1'b0) begin
                #(REF_PERIOD / 2.0 / (1.0 + BAND_STEP * (BAND_CENTRE - band))) div_clk = !div_clk;
            end else begin
                @(posedge ref_clock) #(REF_PERIOD / 4);
                if (swallow > 0)
                    swallow = swallow - 1;
                else
                    div_clk = 1'b1;
                @(negedge ref_clock) #(REF_PERIOD / 4) div_clk = 1'b0;
            end
        end
    end

    initial begin
        // release reset away from the reference's edges
        #(3 * REF_PERIOD + 1300) rst_n = 1'b1;

        // run to lock
        cycle = 0;
        while (lock !== 1'b1 && cal_fail !== 1'b1 && cycle < LOCK_LIMIT) begin
            @(posedge ref_clock);
            cycle = cycle + 1;
        end
        $display("lock_cycle = %0d", cycle);
        $display("lock = %b", lock);
        $display("cal_fail = %b", cal_fail);
        $display("band = %0d", band);
        if (lock !== 1'b1) begin
            $display("error: no lock within %0d reference cycles", LOCK_LIMIT);
            $finish;
        end

        repeat (WAIT_CYCLES) @(posedge ref_clock);

        // swallow two divided edges: lock must fall
        if ($test$plusargs("slip")) begin
            swallow = 2;
            cycle = 0;
            while (lock === 1'b1 && cycle < SLIP_LIMIT) begin
                @(posedge ref_clock);
                cycle = cycle + 1;
            end
            $display("slip_cycles = %0d", cycle);
            $display("lock_after_slip = %b", lock);
            $finish;
        end

        // dump a window inside LOCKED, clear of the reference's and the divided edges
        #(REF_PERIOD / 8);
        $display("window_start_ps = %0t", $time);
        $dumpfile(VCD_FILE);
        $dumpvars(2, dut);
        locked_cycles = 0;
        repeat (WINDOW_CYCLES) begin
            @(posedge ref_clock);
            #(REF_PERIOD / 8);
            if (lock === 1'b1 && cal_fail === 1'b0 && hold === 1'b0)
                locked_cycles = locked_cycles + 1;
        end
        $display("window_end_ps = %0t", $time);
        $display("window_cycles = %0d", WINDOW_CYCLES);
        $display("locked_cycles = %0d", locked_cycles);
        $finish;
    end
endmodule
