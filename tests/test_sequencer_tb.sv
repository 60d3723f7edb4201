// Self-checking Icarus testbench of test_sequencer (RTL, or the mapped netlist with the kit's cell models)
`timescale 1ns / 1ps

module test_sequencer_tb;

    localparam real PERIOD = 100.0;
    localparam logic [7:0] KEY_BITS = 8'hA5;

    logic TCK = 1'b0;
    logic TMS = 1'b0;
    logic TDI = 1'b0;
    logic TRST_N;
    logic PG = 1'b0;
    wire  SW_EN;
    wire  PGT;

    integer checks = 0;
    integer failures = 0;

    test_sequencer dut (
        .TCK(TCK), .TMS(TMS), .TDI(TDI), .TRST_N(TRST_N), .PG(PG),
        .SW_EN(SW_EN), .PGT(PGT)
    );

    always #(PERIOD / 2) TCK = ~TCK;

    task automatic check(input string what, input logic actual, input logic expected);
        checks = checks + 1;
        if (actual !== expected) begin
            failures = failures + 1;
            $display("FAIL at %0t ns: %s is %b, expected %b", $time, what, actual, expected);
        end
    endtask

    // inputs change at the falling edge, outputs are read 10 ns after the rising edge
    task automatic tick();
        @(posedge TCK);
        #10;
    endtask

    task automatic to_falling();
        @(negedge TCK);
    endtask

    // key, LSB first; SW_EN is checked after every bit
    task automatic send_key(input logic [7:0] value, input logic close_expected);
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            to_falling();
            TMS = 1'b1;
            TDI = value[bit_index];
            tick();
            check($sformatf("SW_EN after key bit %0d", bit_index), SW_EN,
                  close_expected && bit_index == 7);
        end
    endtask

    task automatic leave_test();
        to_falling();
        TMS = 1'b0;
        TDI = 1'b0;
        tick();
        check("SW_EN after TMS low", SW_EN, 1'b0);
    endtask

    // PG raised just after a rising edge: PGT on the second edge, switch open on the fourth
    task automatic raise_pg_and_expect_open();
        @(posedge TCK);
        #5 PG = 1'b1;
        for (int edge_count = 1; edge_count <= 4; edge_count++) begin
            tick();
            check($sformatf("PGT on edge %0d after PG", edge_count), PGT, edge_count >= 2);
            check($sformatf("SW_EN on edge %0d after PG", edge_count), SW_EN, edge_count < 4);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset from an unknown state
        #1 TRST_N = 1'b0;
        #1;
        check("SW_EN in reset", SW_EN, 1'b0);
        check("PGT in reset", PGT, 1'b0);
        repeat (2) tick();
        check("SW_EN in reset with clock", SW_EN, 1'b0);
        to_falling();
        TRST_N = 1'b1;
        tick();
        check("SW_EN after reset", SW_EN, 1'b0);
        check("PGT after reset", PGT, 1'b0);

        // wrong keys: bit errors at both ends, and the key rotated by one bit
        send_key(8'hA4, 1'b0);
        leave_test();
        send_key(8'h25, 1'b0);
        leave_test();
        send_key(8'h4B, 1'b0);
        leave_test();

        // key with TMS dropped after seven bits does not close
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            to_falling();
            TMS = 1'b1;
            TDI = KEY_BITS[bit_index];
            tick();
        end
        to_falling();
        TMS = 1'b0;
        TDI = 1'b1;
        tick();
        check("SW_EN with the last key bit under TMS low", SW_EN, 1'b0);

        // key split by one TMS-low cycle does not close
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            to_falling();
            TMS = bit_index != 4;
            TDI = KEY_BITS[bit_index];
            tick();
            check($sformatf("SW_EN after split key bit %0d", bit_index), SW_EN, 1'b0);
        end
        leave_test();

        // key entry after leading bits, then PG
        to_falling();
        TMS = 1'b1;
        TDI = 1'b1;
        tick();
        send_key(8'hA5, 1'b1);
        to_falling();
        TDI = 1'b0;
        repeat (5) tick();
        check("SW_EN holds with PG low", SW_EN, 1'b1);

        // PG high across one edge only is not enough
        @(posedge TCK);
        #5 PG = 1'b1;
        @(posedge TCK);
        #5 PG = 1'b0;
        repeat (5) tick();
        check("SW_EN after a one-cycle PG pulse", SW_EN, 1'b1);
        raise_pg_and_expect_open();

        // DONE holds with PG falling and a second key
        repeat (3) tick();
        check("SW_EN in DONE", SW_EN, 1'b0);
        to_falling();
        PG = 1'b0;
        repeat (4) tick();
        check("PGT follows PG low", PGT, 1'b0);
        send_key(8'hA5, 1'b0);
        repeat (4) tick();
        check("SW_EN in DONE after a second key", SW_EN, 1'b0);

        // TMS low leaves DONE, then the key closes again
        leave_test();
        send_key(8'hA5, 1'b1);

        // TMS low opens the switch
        repeat (3) tick();
        check("SW_EN before TMS low", SW_EN, 1'b1);
        leave_test();
        repeat (3) tick();
        check("SW_EN stays open after TMS low", SW_EN, 1'b0);

        // reset opens the switch without a clock edge
        send_key(8'hA5, 1'b1);
        to_falling();
        #20 TRST_N = 1'b0;
        #1;
        check("SW_EN right after reset", SW_EN, 1'b0);
        repeat (2) tick();
        check("SW_EN held in reset with TMS high", SW_EN, 1'b0);
        to_falling();
        TRST_N = 1'b1;
        tick();
        check("SW_EN after release with TMS high", SW_EN, 1'b0);
        leave_test();

        // PG already high at key entry: the switch closes for exactly one cycle
        to_falling();
        PG = 1'b1;
        repeat (4) tick();
        send_key(8'hA5, 1'b1);
        tick();
        check("SW_EN one cycle after key with PG high", SW_EN, 1'b0);
        leave_test();
        PG = 1'b0;

        $display("test_sequencer_tb: %0d checks, %0d failures", checks, failures);
        if (failures != 0 || checks == 0)
            $fatal(1, "test_sequencer_tb failed");
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "test_sequencer_tb timed out");
    end

endmodule
