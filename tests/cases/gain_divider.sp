* gain known answer: VOUT / (SIG - VCMS) of a 1k over 1k divider is -6.0206 dB
VSIG SIG VCMS dc 0 ac 1
VCMS VCMS 0 1.5
R1 SIG VOUT 1k
R2 VOUT VCMS 1k
.control
ac lin 1 1k 1k
let gain_db = db(v(vout)/v(sig, vcms))
echo "gain_db = $&gain_db"
.endc
.end
