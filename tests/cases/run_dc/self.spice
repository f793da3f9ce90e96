* self: includes itself
.include tests/cases/run_dc/self.spice
