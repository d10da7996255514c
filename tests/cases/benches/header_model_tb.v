`timescale 1ns / 1ps
module header_model_tb;
    reg sleep, drowsy, vdd, vgnd;
    wire vpwr;
    `HEADER dut (.DROWSY(drowsy), .SLEEP(sleep), .VDD(vdd), .VGND(vgnd), .VPWR(vpwr));
    initial begin
        vdd = 1'b1; vgnd = 1'b0;
        sleep = 1'b0; drowsy = 1'b0; #1 $display("state 00 %b", vpwr);
        sleep = 1'b0; drowsy = 1'b1; #1 $display("state 01 %b", vpwr);
        sleep = 1'b1; drowsy = 1'b0; #1 $display("state 10 %b", vpwr);
        sleep = 1'b1; drowsy = 1'b1; #1 $display("state 11 %b", vpwr);
        sleep = 1'bx; drowsy = 1'b0; #1 $display("state x0 %b", vpwr);
        sleep = 1'b1; drowsy = 1'bx; #1 $display("state 1x %b", vpwr);
        sleep = 1'b0; drowsy = 1'bx; #1 $display("state 0x %b", vpwr);
        sleep = 1'b0; drowsy = 1'b0; vdd = 1'b0; #1 $display("vdd off %b", vpwr);
        sleep = 1'b1; drowsy = 1'b1; #1 $display("vdd off in drowsy %b", vpwr);
        $finish;
    end
endmodule
