-&gt; do
    Act_Nsram.ext_space(0.21.um)
end.().output("Act.b", "Min. Activ space or notch = 0.21")

if $densityRules
	-&gt; do
	    Act_density.ext_without_density(0.35 .. 0.55, 'll')
	end.().output("AFil.g/g1", "Global Activ density [%] = 35.00 .. 55.00")
	-&gt; do
	    Act_density.ext_without_density(0.25 .. 0.65, 'll', tile_size(800.0.um), tile_step(400.0.um), tiles_stay_inside: true)
	end.().output("AFil.g2/g3", "Activ coverage ratio for any 800 x 800 µm² chip area [%] = 25.00 .. 65.00")
end

-&gt; do
    ThickGateOx_TGO_f.dup
end.().output("TGO.f", "Min. ThickGateOx width = 0.86")

if $densityRules
	-&gt; do
	    Gat_density.ext_with_density(0.0 .. 0.15, 'll')
	end.().output("GFil.g", "Min. global GatPoly density [%] = 15.00")
end
