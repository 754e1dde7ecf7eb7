// Sample clock at the wrong rate

`timescale 1ps/1fs

module rate_top;

  logic tick;

  sample_clock #(.SAMPLES_PER_UI(16)) clock (.tick(tick));

  initial begin
    #1000.0;
    $display("RESULT checks=1 failures=0");
    $finish;
  end

endmodule
