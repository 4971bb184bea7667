// TDC decode bench

`timescale 1ns/1ps

module test_tdc_decode;

    logic        [15:0] q;
    logic signed [4:0]  error;

    int passed = 0;
    int failed = 0;

    tdc_decode dut (.q(q), .error(error));

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    initial begin
        int bad;

        $display("test_tdc_decode: thermometer words");
        for (int ones = 0; ones <= 16; ones++) begin
            q = 16'((32'd1 << ones) - 1);
            #1;
            check(error == ones - 8, $sformatf("q %016b gives %0d", q, error));
        end

        $display("test_tdc_decode: bubbles");
        q = 16'b0000_0000_1111_0111;
        #1;
        check(error == -1, $sformatf("one bubble below the edge gives %0d", error));
        q = 16'b0000_0010_1111_1111;
        #1;
        check(error == 1, $sformatf("one stray one above the edge gives %0d", error));
        q = 16'b0000_0001_0111_1111;
        #1;
        check(error == 0, $sformatf("swapped pair at the edge gives %0d", error));

        $display("test_tdc_decode: every word against its count of ones");
        bad = 0;
        for (int word = 0; word < 65536; word++) begin
            q = 16'(word);
            #1;
            if (error != $countones(q) - 8) bad++;
        end
        check(bad == 0, $sformatf("all 65536 words (%0d misses)", bad));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "test_tdc_decode failed");
        $finish(0);
    end

endmodule
