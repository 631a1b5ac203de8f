"""settle-time: metastability and Liberty characterisation of the IHP sg13g2 flip-flops."""
__version__ = "0.1.0"
