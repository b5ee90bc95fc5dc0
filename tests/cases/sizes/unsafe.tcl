# A sizes file that runs a program: the reader's safe interpreter must refuse it.
exec touch /tmp/sizes_sim_unsafe
set sizes {pred {}}
