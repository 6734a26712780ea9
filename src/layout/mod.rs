//! Layout: gds21 drawing helpers and SG13G2 layers.
