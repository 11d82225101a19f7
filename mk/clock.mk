.PHONY: clock-stop

# whole macro at 100 mA, clk held low and held high for 20 us after the soft start, at the typical corner
clock-stop: build
	signoff sim benches/clock.toml clock_stop_macro --corner tt --at level=0,1 -j 2 --out build/clock-stop
