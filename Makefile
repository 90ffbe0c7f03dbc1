logic: build/logic/slicer_cal_cosim.so

# vlnggen names the library after its first source that ends in .v
build/logic/slicer_cal_cosim.so: rtl/slicer_cal_cosim.sv rtl/slicer_cal.sv
	rm -rf build/logic
	mkdir -p build/logic
	cp rtl/slicer_cal_cosim.sv build/logic/slicer_cal_cosim.v
	cd build/logic && ngspice vlnggen slicer_cal_cosim.v ../../rtl/slicer_cal.sv && test -f slicer_cal_cosim.so

logic-test:
	mkdir -p build/logic-test
	iverilog -g2012 -o build/logic-test/slicer_cal_test tests/logic/slicer_cal_test.sv rtl/slicer_cal.sv
	vvp -N build/logic-test/slicer_cal_test

clean:
	rm -rf build

.PHONY: logic logic-test clean
