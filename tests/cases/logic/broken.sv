module broken_tb;
    initial begin
        $display("RESULT checks 1 failures 0")
    end
endmodule
