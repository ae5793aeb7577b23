# Writes the PNG files of this folder from tests/cases/gmid; run by make plots.
set terminal pngcairo size 1200,380 font ",9" noenhanced
set datafile separator "\t"
set grid
set format y "%g"
set key top right

tables = "../../tests/cases/gmid"
devices = "nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt"
corners = "tt ss_cold ff_hot"
lengths(device) = device eq "nfet_01v8_lvt" ? "0.15 0.35 0.5 1 1.5" : \
    device eq "pfet_01v8_lvt" ? "0.35 0.5 1 2" : "0.5 0.7 0.9"

# VDS 0.3 V and VSB 0, one curve for each L. Below 1 nA/um the curves turn
# back where junction leakage takes over, and the plots leave that out.
curve(device, corner, length) = sprintf("< awk -F'\t' '$1 == %s && $3 == 0.3 && $4 == 0 && $5 > 0.001' %s/%s_%s.tsv", \
    length, tables, device, corner)

do for [device in devices] {
    do for [corner in corners] {
        set output sprintf("%s_%s.png", device, corner)
        set multiplot layout 1,3 title sprintf("%s at %s, VDS 0.3 V, VSB 0", device, corner)
        set xlabel "gm/ID [1/V]"

        set logscale y
        set ylabel "ID/W [uA/um]"
        plot for [length in lengths(device)] curve(device, corner, length) using 6:5 with lines title sprintf("L %s um", length)

        unset logscale y
        set ylabel "gm/gds"
        plot for [length in lengths(device)] curve(device, corner, length) using 6:7 with lines notitle

        set logscale y
        set ylabel "fT [GHz]"
        plot for [length in lengths(device)] curve(device, corner, length) using 6:8 with lines notitle
        unset logscale y

        unset multiplot
        unset output
    }
}
