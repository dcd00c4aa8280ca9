* reference_dac: 1-bit reference switches for one sampling capacitor pair
.subckt reference_dac PLATEP PLATEN VREFP VREFN D D_N DB DB_N VDDA VSSA

* VREFP side, PMOS: 0.23 V overdrive at ss_cold, about 250 ohm
XMPP PLATEP D_N VREFP VDDA sg13_lv_pmos w=24u l=0.13u ng=8 as=3.06p ad=3.06p ps=33.2u pd=33.2u
XMPN PLATEN DB_N VREFP VDDA sg13_lv_pmos w=24u l=0.13u ng=8 as=3.06p ad=3.06p ps=33.2u pd=33.2u

* VREFN side, NMOS
XMNP PLATEP DB VREFN VSSA sg13_lv_nmos w=8u l=0.13u ng=4 as=1.02p ad=1.02p ps=12.7u pd=12.7u
XMNN PLATEN D VREFN VSSA sg13_lv_nmos w=8u l=0.13u ng=4 as=1.02p ad=1.02p ps=12.7u pd=12.7u

.ends reference_dac
