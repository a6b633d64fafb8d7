# Loop: ring frequency after start

The ring's frequency in its first 30 ns after the operating point is 1 to 4 % above its
settled value, because the regulator and the ring's current feed settle after the ring
starts drawing switching current. The first tuning decks measured over that time and chose
the wrong band and control voltage.

The tuning decks now run 60 ns and measure nine periods after 35 ns. A 300 ns run at tt
agreed with the 35 ns measurement within 0.1 %.
