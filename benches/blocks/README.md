Block testbenches at the typical corner, run while designing with
`signoff sim benches/blocks/BLOCK.toml BENCH --corner tt`. They are not part of CI.
