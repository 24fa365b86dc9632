* startup_macro: start-up on the whole extracted macro, whose extraction carries its own wiring
.include startup_fixture.spice
.end
