// Reset test of the loop logic

`timescale 1ns/1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel, penable, pwrite;
    logic [4:2]  paddr;
    logic [31:0] pwdata;
    logic [9:0]  cnt;
    logic        sign, ovr;

    localparam int WIDTH = 32 + 2 + 11 + 5 + 6 + 5 + 5 + 2 + 10 + 2 + 17;

    logic [WIDTH-1:0] product, preset;
    logic [WIDTH-1:0] unknown = '0;

    // Product settings and the cosim wrapper's preset mode
    ophid_logic product_logic (
        .clk(clk), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(product[31:0]), .pready(product[32]), .pslverr(product[33]),
        .cnt(cnt), .sign(sign), .ovr(ovr),
        .dac(product[44:34]), .band(product[49:45]), .icp(product[55:50]), .ratio(product[60:56]),
        .n(product[65:61]), .sel(product[67:66]), .oe(product[68]), .sync(product[69]), .pfd_clr(product[70]),
        .t2d_clr(product[71]), .cal(product[72]), .ring_en(product[73]), .bias_en(product[74]),
        .hold_up(product[75]), .hold_dn(product[76]), .gm_fast(product[77]), .locked(product[78]),
        .lol(product[79]), .word(product[96:80])
    );

    ophid_logic #(.PRESET(1'b1), .BIAS_CYCLES(0), .SYNC_CYCLES(16), .PRESET_INTEG(11'd1000)) preset_logic (
        .clk(clk), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(preset[31:0]), .pready(preset[32]), .pslverr(preset[33]),
        .cnt(cnt), .sign(sign), .ovr(ovr),
        .dac(preset[44:34]), .band(preset[49:45]), .icp(preset[55:50]), .ratio(preset[60:56]),
        .n(preset[65:61]), .sel(preset[67:66]), .oe(preset[68]), .sync(preset[69]), .pfd_clr(preset[70]),
        .t2d_clr(preset[71]), .cal(preset[72]), .ring_en(preset[73]), .bias_en(preset[74]),
        .hold_up(preset[75]), .hold_dn(preset[76]), .gm_fast(preset[77]), .locked(preset[78]),
        .lol(preset[79]), .word(preset[96:80])
    );

    always #10 clk = !clk;

    task automatic drive(input logic level);
        {psel, penable, pwrite, paddr, pwdata, cnt, sign, ovr} = {50{level}};
    endtask

    task automatic check(input string label);
        int count = 0;
        for (int i = 0; i < WIDTH; i++) begin
            if ($isunknown(product[i])) begin
                unknown[i] = 1'b1;
                count++;
            end
            if ($isunknown(preset[i])) begin
                unknown[i] = 1'b1;
                count++;
            end
        end
        $display("reset_tb: %s, %0d unknown output bits", label, count);
    endtask

    initial begin
        // Reset with every input unknown, then at 0 and at 1
        drive(1'bx);
        repeat (3) @(posedge clk);
        #1 check("in reset, inputs at x");
        drive(1'b0);
        repeat (2) @(posedge clk);
        #1 check("in reset, inputs at 0");
        drive(1'b1);
        repeat (2) @(posedge clk);
        #1 check("in reset, inputs at 1");

        // Release with the bus idle and the converter at 0
        drive(1'b0);
        #5 rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #1 check("8 cycles after reset, inputs at 0");
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
