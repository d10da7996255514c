`timescale 1ns / 1ps
module power_down_tb;
    reg vdd, vgnd, sleep, drowsy, clk, a_one, a_zero;
    wire vpwr, d_one, d_zero, q_one, q_zero;

    `HEADER header (.DROWSY(drowsy), .SLEEP(sleep), .VDD(vdd), .VGND(vgnd), .VPWR(vpwr));
    `INVERTER driver_one (.A(a_one), .VGND(vgnd), .VNB(vgnd), .VPB(vpwr), .VPWR(vpwr), .Y(d_one));
    `INVERTER driver_zero (.A(a_zero), .VGND(vgnd), .VNB(vgnd), .VPB(vpwr), .VPWR(vpwr), .Y(d_zero));
    `FLOP flop_one (.CLK(clk), .D(d_one), .VGND(vgnd), .VNB(vgnd), .VPB(vpwr), .VPWR(vpwr), .Q(q_one));
    `FLOP flop_zero (.CLK(clk), .D(d_zero), .VGND(vgnd), .VNB(vgnd), .VPB(vpwr), .VPWR(vpwr), .Q(q_zero));

    // write 1 and 0 in active, then turn D to the complement with CLK held low
    task write;
        begin
            vdd = 1'b1; vgnd = 1'b0; sleep = 1'b0; drowsy = 1'b0; clk = 1'b0;
            a_one = 1'b0; a_zero = 1'b1;
            #10 clk = 1'b1;
            #10 clk = 1'b0;
            #10 a_one = 1'b1; a_zero = 1'b0;
            #10;
        end
    endtask

    task read(input [8*24-1:0] name);
        begin
            #10 $display("%0s: %b%b", name, q_one, q_zero);
        end
    endtask

    initial begin
        write;
        read("written");

        // the kit's buffers on VDD give x on the controls and the clock while VDD is off
        write;
        vdd = 1'b0; sleep = 1'bx; drowsy = 1'bx; clk = 1'bx;
        #100 vdd = 1'b1; sleep = 1'b0; drowsy = 1'b0; clk = 1'b0;
        read("vdd off");

        write;
        #10 vdd = 1'b0;
        #100 vdd = 1'b1;
        read("vdd off, controls held");

        write;
        #10 vdd = 1'bx;
        #100 vdd = 1'b1;
        read("vdd unknown");

        write;
        #10 drowsy = 1'b1;
        #10 sleep = 1'b1;
        #10 vdd = 1'b0;
        #100 vdd = 1'b1;
        #10 sleep = 1'b0;
        #10 drowsy = 1'b0;
        read("vdd off in drowsy");

        write;
        #10 sleep = 1'bx;
        #100 sleep = 1'b0;
        read("sleep unknown");

        write;
        #10 drowsy = 1'b1;
        #10 sleep = 1'b1;
        #10 drowsy = 1'bx;
        #100 drowsy = 1'b1;
        #10 sleep = 1'b0;
        #10 drowsy = 1'b0;
        read("drowsy unknown");

        write;
        #10 drowsy = 1'b1;
        #10 sleep = 1'b1;
        #100 sleep = 1'b0;
        #10 drowsy = 1'b0;
        read("drowsy");

        write;
        #10 sleep = 1'b1;
        #100 sleep = 1'b0;
        read("sleep");

        write;
        #10 drowsy = 1'b1;
        #10 drowsy = 1'bx;
        #100 drowsy = 1'b0;
        read("drowsy unknown in active");

        $finish;
    end
endmodule
