"""lna122 model and extraction code: rfx (RF extraction), spicerun (ngspice runner)."""
